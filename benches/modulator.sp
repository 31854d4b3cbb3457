PPG modulator: whole channel on transistors at one DC input current
* Figure: density_err = ones-density over 256 clocks after 64 settling clocks, minus
* iin / 8 uA (measure/density.py, the post script, samples DOUT on each falling CLKL
* edge, half a period after the comparator decided on CLK rising).
.include $ROOT/analog/modulator.sp
.include $ROOT/benches/channel_bench.inc
XMOD vdd vddl 0 in iref clk dout clkl modulator
Vdd vdd_s 0 {vdd}
Vddl vddl_s 0 {vddl}
* clock: 5.12 MHz from 50 ohm, first rising edge at T/2; tedge is each edge's 0-100% time
* (a user's clock tree gives slower edges than 1 ns); the flat top is tper/2 - tedge so that
* the clock is high for tper/2 at mid-swing and the period stays tper
.param tedge = 1n
.param tclk0 = {tper/2}
Vclk clk_s 0 pulse(0 {vdd} {tclk0} {tedge} {tedge} {tper/2-tedge} {tper})
* the transient's tolerances are benches/channel_bench.inc's
* rshunt: 1 Tohm from every node to ground, a convergence aid for the DC point the run
* starts from (at 2 uA, typical, the saturated loop has no DC solution ngspice finds
* without it); its largest current, 3.3 pA, is 4e-7 of IDAC1
.options rshunt=1e12
* the run starts near the loop's running state: the integrators' outputs at 1.65 V, their
* virtual grounds at 1.5 V and the photodiode at 1.3 V for the DC point (.ic, released at
* t = 0). With the clock stopped the DC point is otherwise the open loop's: both integrators at
* a rail, X1 far below its level, and the loop needed 100 clocks to leave it (slow, 6 uA)
.ic v(xmod.n1)=1.65 v(xmod.n2)=1.65 v(xmod.x1)=1.5 v(xmod.x2)=1.5 v(in)=1.3
.control
set num_threads=1
save v(clkl) v(dout) v(xmod.n1) v(xmod.n2) v(xmod.x1) v(xmod.x2) v(xmod.vcm) v(xmod.xlf.vret)
tran 1n 62.7u 0 3n
wrdata wave.dat v(clkl) v(dout)
wrdata states.dat v(xmod.n1) v(xmod.n2) v(xmod.vcm) v(xmod.x1)
meas tran n1_min min v(xmod.n1) from=12.5u to=62.5u
meas tran n1_max max v(xmod.n1) from=12.5u to=62.5u
meas tran n2_min min v(xmod.n2) from=12.5u to=62.5u
meas tran n2_max max v(xmod.n2) from=12.5u to=62.5u
meas tran vcm_avg avg v(xmod.vcm) from=12.5u to=62.5u
meas tran vret_avg avg v(xmod.xlf.vret) from=12.5u to=62.5u
meas tran vret_pp pp v(xmod.xlf.vret) from=12.5u to=62.5u
.endc
.end
