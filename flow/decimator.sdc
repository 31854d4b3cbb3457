# Timing constraints of the sinc3 decimator: CLKL at 5.12 MHz, 5% derate.
set clk_period 195.3125

create_clock -name clkl -period $clk_period [get_ports clk]
# jitter and skew reserve for setup; hold compares one edge with itself, so only skew
set_clock_uncertainty -setup 0.5 [get_clocks clkl]
set_clock_uncertainty -hold 0.05 [get_clocks clkl]

# DOUT comes from the level shifter after the comparator's decision on the rising edge
# (StrongARM, SR latch and shifter: about 5 ns typical); 40 ns covers the slow corner
# with margin. The decimator takes it on the falling edge, half a period later.
set_input_delay -max 40.0 -clock clkl [get_ports din]
set_input_delay -min 2.0  -clock clkl [get_ports din]
# rst_n: asynchronous at the pin, in both directions. Its release is taken by the reset
# synchroniser of rtl/decimator.sv (two registers on the rising edge): the first of them is
# the only register that samples it asynchronously (its metastability has a period to
# resolve), and the core's reset comes from the second, a register path that STA times
# as recovery and removal like any other. The assert clears the registers through the
# synchroniser without a clock; its delay has only the reset's length of clocks to meet,
# so no path from the pin is timed. The driving cell stays, for the repair of its slew.
set_false_path -from [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {din rst_n}]

# data and valid go to registers clocked by CLKL: a fifth of the period for their wires
set_output_delay -max [expr 0.2 * $clk_period] -clock clkl [all_outputs]
set_output_delay -min 0.0 -clock clkl [all_outputs]
set_load 0.02 [all_outputs]

# 5% on-chip variation: late paths 5% slower, early paths 5% faster
set_timing_derate -late  1.05
set_timing_derate -early 0.95
