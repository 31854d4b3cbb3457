PPG modulator: start-up from a 0 V supply ramp at any input, 140 us of clocks after the ramp
* benches/startup.sp with the input as a parameter (iin, default 4 uA) and a longer run:
* near the range's edges (0.1 and 7.9 uA) the loop may stay on a rail for more than the
* 64 settling clocks of the start-up row, so the run goes on to 150 us (716 clocks after the
* ramp). VDD and VDDL ramp from 0 V in 10 us; the clock starts at the end of the ramp.
* Figures (post scripts): startup_us and ready_us (measure/startup_time.py: from the ramp's
* end to the first clock after which every 64-clock window's ones-density stays within
* 0.02 + 1/64 of iin / 8 uA), and density_err over 64 + 256 clocks (measure/density.py).
.include $ROOT/analog/modulator.sp
.include $ROOT/benches/channel_bench.inc
.param iin = 4u
.param tedge = 1n
XMOD vdd vddl 0 in iref clk dout clkl modulator
Vdd vdd_s 0 pwl(0 0 10u {vdd})
Vddl vddl_s 0 pwl(0 0 10u {vddl})
* clock from 50 ohm, as in benches/startup.sp
.param tclk0 = {10u+tper/2}
Vclk clk_s 0 pulse(0 {vdd} {tclk0} {tedge} {tedge} {tper/2-tedge} {tper})
* the transient's tolerances are benches/channel_bench.inc's (no rshunt: the run starts
* from 0 V, uic)
.control
set num_threads=1
save v(clkl) v(dout) v(xmod.n1) v(xmod.n2) v(xmod.vcm)
tran 1n 150.1u 0 3n uic
wrdata wave.dat v(clkl) v(dout)
meas tran vcm_at_15us find v(xmod.vcm) at=15u
* the integrator states over the last 50 us (settled, or on a rail)
meas tran n1_min min v(xmod.n1) from=100u to=150u
meas tran n1_max max v(xmod.n1) from=100u to=150u
meas tran n2_min min v(xmod.n2) from=100u to=150u
meas tran n2_max max v(xmod.n2) from=100u to=150u
.endc
.end
