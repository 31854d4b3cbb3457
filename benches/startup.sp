PPG modulator: start-up from a 0 V supply ramp, then 4 uA in
* VDD and VDDL ramp from 0 V in 10 us (DR-3); the clock starts at the end of the ramp;
* the first 64 clocks settle and the next 256 are counted (72.5 us from the ramp's start
* to the last counted clock). Figure: density_err (measure/density.py, --iin 4u).
.include $ROOT/analog/modulator.sp
.include $ROOT/benches/channel_bench.inc
.param iin = 4u
XMOD vdd vddl 0 in iref clk dout clkl modulator
Vdd vdd_s 0 pwl(0 0 10u {vdd})
Vddl vddl_s 0 pwl(0 0 10u {vddl})
* clock from 50 ohm: tedge is each edge's 0-100% time, the flat top tper/2 - tedge (high for
* tper/2 at mid-swing, period tper)
.param tedge = 1n
.param tclk0 = {10u+tper/2}
Vclk clk_s 0 pulse(0 {vdd} {tclk0} {tedge} {tedge} {tper/2-tedge} {tper})
* the transient's tolerances are benches/channel_bench.inc's (no rshunt: the run starts
* from 0 V, uic)
.control
set num_threads=1
save v(clkl) v(dout) v(xmod.n1) v(xmod.n2) v(xmod.vcm) v(xmod.xlf.vret) v(xmod.xlf.vbn) v(xmod.xlf.vbp)
tran 1n 72.7u 0 3n uic
wrdata wave.dat v(clkl) v(dout)
meas tran vcm_at_15us find v(xmod.vcm) at=15u
meas tran vbn_at_15us find v(xmod.xlf.vbn) at=15u
meas tran vbp_at_15us find v(xmod.xlf.vbp) at=15u
meas tran n1_max max v(xmod.n1) from=22.5u to=72.5u
meas tran n2_max max v(xmod.n2) from=22.5u to=72.5u
.endc
.end
