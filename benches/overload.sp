PPG modulator: overload, the range's edges and recovery (DR-7), shared nodes and supply current
* Ipd: 4 uA (0-25 us; 15-25 us the running reference), 0.1 uA (25-45 us), 7.9 uA (45-65 us),
* 12 uA (65-80 us, over full scale), 4 uA again (80-118 us: recovery), then the clock stops (118 us).
.include $ROOT/analog/modulator.sp
.include $ROOT/benches/channel_bench.inc
.param iin = 0
.param tstop = {604.25*tper}
XMOD vdd vddl 0 in iref clk dout clkl modulator
Vdd vdd_s 0 {vdd}
Vddl vddl_s 0 {vddl}
* the photodiode current, stepped in 100 ns (channel_bench's own Ipd is set to 0 here)
Ipw in 0 pwl(0 4u 25u 4u 25.1u 0.1u 45u 0.1u 45.1u 7.9u 65u 7.9u 65.1u 12u 80u 12u 80.1u 4u)
* clock: 5.12 MHz, 1 ns edges, held low from tstop on (a bench source; tstop falls in a low phase)
.param tclk0 = {tper/2}
Vclkr clk_r 0 pulse(0 {vdd} {tclk0} 1n 1n {tper/2-1n} {tper})
Bclk clk_s 0 v = v(clk_r) * (time < {tstop} ? 1 : 0)
.options rshunt=1e12
.control
set num_threads=1
save v(clkl) v(dout) v(xmod.n1) v(xmod.n2) v(xmod.vcm) v(xmod.xlf.vret) v(xmod.xlf.vbn) v(xmod.xlf.vbp) i(Vdd)
tran 1n 138u 0 3n
wrdata wave.dat v(clkl) v(dout)
* running reference at 4 uA
meas tran idd_run avg i(Vdd) from=15u to=25u
meas tran vret_idle avg v(xmod.xlf.vret) from=15u to=25u
meas tran vcm_idle avg v(xmod.vcm) from=15u to=25u
meas tran vbn_idle avg v(xmod.xlf.vbn) from=15u to=25u
meas tran vbp_idle avg v(xmod.xlf.vbp) from=15u to=25u
* the range's edges: states over the last 15 us of each
meas tran n1_min_lo min v(xmod.n1) from=30u to=45u
meas tran n1_max_lo max v(xmod.n1) from=30u to=45u
meas tran n2_min_lo min v(xmod.n2) from=30u to=45u
meas tran n2_max_lo max v(xmod.n2) from=30u to=45u
meas tran n1_min_hi min v(xmod.n1) from=50u to=65u
meas tran n1_max_hi max v(xmod.n1) from=50u to=65u
meas tran n2_min_hi min v(xmod.n2) from=50u to=65u
meas tran n2_max_hi max v(xmod.n2) from=50u to=65u
* overload: supply current and the shared nodes
meas tran idd_over avg i(Vdd) from=70u to=80u
meas tran vret_hi max v(xmod.xlf.vret) from=25u to=118u
meas tran vret_lo min v(xmod.xlf.vret) from=25u to=118u
meas tran vcm_hi max v(xmod.vcm) from=25u to=118u
meas tran vcm_lo min v(xmod.vcm) from=25u to=118u
meas tran vbn_hi max v(xmod.xlf.vbn) from=25u to=118u
meas tran vbn_lo min v(xmod.xlf.vbn) from=25u to=118u
meas tran vbp_hi max v(xmod.xlf.vbp) from=25u to=118u
meas tran vbp_lo min v(xmod.xlf.vbp) from=25u to=118u
* clock stopped, 4 uA in: supply current once the loop has railed
meas tran idd_stop avg i(Vdd) from=128u to=138u
let state_dev_v = max(max(abs(n1_min_lo - vcm_idle), abs(n1_max_lo - vcm_idle)), max(abs(n1_min_hi - vcm_idle), abs(n1_max_hi - vcm_idle)))
let n1_dev_v = state_dev_v
let n2_dev_v = max(max(abs(n2_min_lo - vcm_idle), abs(n2_max_lo - vcm_idle)), max(abs(n2_min_hi - vcm_idle), abs(n2_max_hi - vcm_idle)))
let vret_dev_mv = max(abs(vret_hi - vret_idle), abs(vret_lo - vret_idle)) * 1e3
let vcm_dev_mv = max(abs(vcm_hi - vcm_idle), abs(vcm_lo - vcm_idle)) * 1e3
let vbn_dev_mv = max(abs(vbn_hi - vbn_idle), abs(vbn_lo - vbn_idle)) * 1e3
let vbp_dev_mv = max(abs(vbp_hi - vbp_idle), abs(vbp_lo - vbp_idle)) * 1e3
let idd_run_ua = -idd_run * 1e6
let idd_over_ratio = idd_over / idd_run
let idd_stop_ratio = idd_stop / idd_run
echo "n1_dev_v = $&n1_dev_v"
echo "n2_dev_v = $&n2_dev_v"
echo "vret_dev_mv = $&vret_dev_mv"
echo "vcm_dev_mv = $&vcm_dev_mv"
echo "vbn_dev_mv = $&vbn_dev_mv"
echo "vbp_dev_mv = $&vbp_dev_mv"
echo "idd_run_ua = $&idd_run_ua"
echo "idd_over_ratio = $&idd_over_ratio"
echo "idd_stop_ratio = $&idd_stop_ratio"
.endc
.end
