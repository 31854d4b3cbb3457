PPG channel: power at typical, running at mid-scale (4 uA)
* Analog: the mean VDD current over the 256 counted clocks at 4 uA (IREF included), VDDL's
* level shifters and the clock's input power apart; run by benches/power.py, which adds the logic.
.include $ROOT/analog/modulator.sp
.include $ROOT/benches/channel_bench.inc
.param iin = 4u
XMOD vdd vddl 0 in iref clk dout clkl modulator
Vdd vdd_s 0 {vdd}
Vddl vddl_s 0 {vddl}
.param tclk0 = {tper/2}
Vclk clk_s 0 pulse(0 {vdd} {tclk0} 1n 1n {tper/2-1n} {tper})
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
save i(Vdd) i(Vddl) i(Vclk) v(vdd_s) v(vddl_s) v(clk_s) v(clkl) v(dout)
tran 1n 62.7u 0 3n
wrdata wave.dat v(clkl) v(dout)
meas tran ivdd avg i(Vdd) from=12.5u to=62.5u
meas tran ivddl avg i(Vddl) from=12.5u to=62.5u
let pclk = -v(clk_s) * i(Vclk)
meas tran pclk_avg avg pclk from=12.5u to=62.5u
let analog_mw = -ivdd * v(vdd_s)[0] * 1e3
let vddl_uw = -ivddl * v(vddl_s)[0] * 1e6
let clk_uw = pclk_avg * 1e6
echo "analog_mw = $&analog_mw"
echo "vddl_uw = $&vddl_uw"
echo "clk_uw = $&clk_uw"
.endc
.end
