comparator characterisation: offset, delay at 1 mV overdrive, kickback on the chip's VCM, average current
* signoff supplies the models, .temp, .param vdd/vddl and the cells (comparator,
* level_shifter, bias, dac). Figures (names read by the model; keep them):
*   offset_mv  input-referred offset V(INP) - V(INN) at the trip point, by bisection
*   delay_ns   CLK(50%) -> Q or QB (50%), the worse of rise and fall, 1 mV beyond the trip point
*   kick_fc    peak charge pushed into INN's 2 pF in a decision (in fC)
*   iavg_ua    average VDD current (comparator and the bit's level shifter) over 8 periods of
*              alternating decisions (the most activity)
*   errors     wrong or late decisions in the alternating +-1 mV run (no hysteresis: 0)
* and for the model's kickback (review R-13), INP being the chip's VCM (the bias cell's output):
*   kick_vcm_q0_fc, kick_vcm_q1_fc  charge the comparator's INP puts onto VCM in a decision of
*              Q = 0 (edge 8) and Q = 1 (edge 9): from 2 ns before the rising edge to 90 ns after
*   kick_vcm_r0_fc, kick_vcm_r1_fc  the same over the reset phase that follows each (90 ns after
*              the rising edge to 2 ns before the next); a decision and its reset nearly cancel
*   vcm_kick_mv   VCM's largest excursion in the 20 ns after edge 8 or 9, from its level 2 ns before
*   vcm_next_mv   what a decision and its reset leave on VCM for the next decision: VCM 2 ns before
*              edge 9 (10) minus 2 ns before edge 8 (9), the larger in magnitude
*   vcm_r_kohm, vcm_tau_us, vcm_c_pf  VCM's source resistance at 1 kHz, its time constant (the
*              -3 dB point of its impedance: the kick's recovery) and its capacitance tau / R
*   vcm_vret_gain  how much of a VCM move VRET follows (1 kHz), through the bias cell's replica

* supplies through 1 ohm
Vvdd  vdds  0 {vdd}
Rvdd  vdds  vdd 1
Vvddl vddls 0 {vddl}
Rvddl vddls vddl 1

* CLK: 5.12 MHz (T = 195.3125 ns), 1 ns edges, 50 ohm; rising edge k at 20 ns + k T
Vclk clks 0 PULSE(0 {vdd} 20n 1n 1n 96.65625n 195.3125n)
Rclk clks clk 50

* INP: the chip's VCM, made by the bias cell (analog/bias.sp: a cascoded 8 uA copy of IREF
* into 206 kohm of rppd with 5 pF, tau about 1 us) from VBP and VBPC, which the DAC's reference
* leg makes from IREF sunk at 8 uA with 1 Gohm beside it (as benches/channel_bench.inc); both on
* their own supply so that iavg_ua stays the comparator's. The DAC is held static (D = 0) with
* its outputs and dumps on a bench source at VDD/2, so that VRET carries no DAC current here.
* VCM's loads as in analog/modulator.sp: 40 fF of wire (XW_VCM) and the two COAs' Y inputs
* (about 0.1 pF, dac_char's estimate). Vkp carries INP's current (the kickback charge).
Vvddb vddbs 0 {vdd}
Rvddb vddbs vddb 1
Iref iref 0 8u
Rref iref 0 1G
XB   vddb 0 vbn vbnc vbp vbpc vcm vret bias
XD   vddb 0 iref dacout dacout dacout dacout dacd dacdb vbn vbnc vbp vbpc dac
VDACD  dacd 0 0
VDACDB dacdb 0 {vdd}
Vdacout dacout 0 {vdd/2}
XW_VCM vcm 0 cparasitic c=40f
XCY  vcm 0 cparasitic c=0.1p
Vkp  vcm inp 0
* VCM's impedance for vcm_tau_us (AC only: 0 A in the transients)
Ivac 0 vcm dc 0 ac 1

* INN: COA2's output: 1 Mohm output resistance and C2 = 2 pF to the virtual ground X2.
* X2 sits at VCM's DC level (VCM filtered by 1 s: in these 2 us it does not follow VCM's
* kicks; COA2's X follows its Y, VCM, by about 0.85 of a move, which the model carries).
* Voff moves X2 for the search; Vod adds -+1 mV, switched mid-way in each reset
* phase from 130 ns on (edge 1: INN 1 mV below the trip point, so Q = 1; edge 2: above).
Evdc vdcs 0 vcm 0 1
Rvdc vdcs vdc 1G
Cvdc vdc 0 1
Ex2  x2a 0 vdc 0 1
Voff x2b x2a 0
Vod  x2  x2b PWL(0 0 130n 0 131n -1m 325.3125n -1m 326.3125n 1m 520.625n 1m 521.625n -1m) r=131n
Rout x2  inn 1Meg
Cc2  inn x2  2p

XDUT vdd 0 inp inn clk q qb comparator
* loads: the DAC's steering drivers (20 fF each) and the bit's level shifter on Q
Cq   q    0 20f
Cqb  qb   0 20f
XLS  vdd vddl 0 q dout level_shifter
Cdout dout 0 25f

.options method=gear reltol=1e-4
.save v(clk) v(q) v(qb) v(inn) v(inp) v(vcm) v(vret) v(x2) v(vdd) i(Vvdd) i(Vkp)

.control
set num_threads=1
* ---- offset: bisection on Voff, one decision (edge 0) per trial, Q read at 125 ns,
* after CLK has fallen (so the reset phase must not disturb it)
set lo = -0.04
set hi = 0.04
repeat 13
  let mid = ($lo + $hi)/2
  alter Voff dc = mid
  tran 0.05n 130n
  meas tran qend find v(q) at=125n
  meas tran qbend find v(qb) at=125n
  let vh = v(vdd)[0]/2
  if (qend > vh) & (qbend < vh)
    set lo = "$&mid"
  else
    set hi = "$&mid"
  end
  destroy all
end
let trip = ($lo + $hi)/2
let offset_mv = -1000*trip
alter Voff dc = trip

* ---- alternating +-1 mV about the trip point, edges 1..9
tran 0.05n 1990n
let vh = v(vdd)[0]/2
let T = 195.3125e-9
let errors = 0
let k = 1
while k <= 9
  * read Q and QB 3 ns before the next rising edge (deep in the reset phase)
  let tchk = 20e-9 + (k+1)*T - 3e-9
  meas tran qk find v(q) at=$&tchk
  meas tran qbk find v(qb) at=$&tchk
  let want = (k - 2*floor(k/2))
  if want > 0.5
    if (qk < vh) | (qbk > vh)
      let errors = errors + 1
    end
  else
    if (qk > vh) | (qbk < vh)
      let errors = errors + 1
    end
  end
  let k = k + 1
end
* delays: edge 8 (Q falls, QB rises) and edge 9 (Q rises, QB falls)
let t8 = 20e-9 + 8*T - 2e-9
let t9 = 20e-9 + 9*T - 2e-9
meas tran dqf  trig v(clk) val=$&vh rise=1 td=$&t8 targ v(q)  val=$&vh fall=1 td=$&t8
meas tran dqbr trig v(clk) val=$&vh rise=1 td=$&t8 targ v(qb) val=$&vh rise=1 td=$&t8
meas tran dqr  trig v(clk) val=$&vh rise=1 td=$&t9 targ v(q)  val=$&vh rise=1 td=$&t9
meas tran dqbf trig v(clk) val=$&vh rise=1 td=$&t9 targ v(qb) val=$&vh fall=1 td=$&t9
let delay_ns = 1e9*max(max(dqf, dqbr), max(dqr, dqbf))
* kickback: INN's excursion from 0.5 ns before edges 8 and 9 to 20 ns after, times 2 pF
let t8a = t8 + 1.5e-9
let t8b = t8 + 22e-9
let t9a = t9 + 1.5e-9
let t9b = t9 + 22e-9
meas tran v8 find v(inn) at=$&t8a
meas tran v8max max v(inn) from=$&t8a to=$&t8b
meas tran v8min min v(inn) from=$&t8a to=$&t8b
meas tran v9 find v(inn) at=$&t9a
meas tran v9max max v(inn) from=$&t9a to=$&t9b
meas tran v9min min v(inn) from=$&t9a to=$&t9b
let k8 = max(v8max - v8, v8 - v8min)
let k9 = max(v9max - v9, v9 - v9min)
let kick_fc = 2e-12*1e15*max(k8, k9)
* kickback on VCM: charge into VCM from INP (i(Vkp) flows from VCM into INP) in the decision
* (2 ns before the edge to 90 ns after, before CLK falls) and in the reset phase after it
let t8r = t8 + 92e-9
let t9r = t9 + 92e-9
let t10 = t9 + T
meas tran qd8 integ i(Vkp) from=$&t8 to=$&t8r
meas tran qr8 integ i(Vkp) from=$&t8r to=$&t9
meas tran qd9 integ i(Vkp) from=$&t9 to=$&t9r
meas tran qr9 integ i(Vkp) from=$&t9r to=$&t10
let kick_vcm_q0_fc = -1e15*qd8
let kick_vcm_r0_fc = -1e15*qr8
let kick_vcm_q1_fc = -1e15*qd9
let kick_vcm_r1_fc = -1e15*qr9
meas tran c8 find v(vcm) at=$&t8
meas tran c9 find v(vcm) at=$&t9
meas tran c10 find v(vcm) at=$&t10
meas tran c8max max v(vcm) from=$&t8 to=$&t8b
meas tran c8min min v(vcm) from=$&t8 to=$&t8b
meas tran c9max max v(vcm) from=$&t9 to=$&t9b
meas tran c9min min v(vcm) from=$&t9 to=$&t9b
let vcm_kick_mv = 1e3*max(max(c8max - c8, c8 - c8min), max(c9max - c9, c9 - c9min))
let n8 = c9 - c8
let n9 = c10 - c9
if abs(n8) > abs(n9)
  let vcm_next_mv = 1e3*n8
else
  let vcm_next_mv = 1e3*n9
end
* average VDD current over 8 whole periods (edges 2..9)
let ta = 20e-9 + 2*T - 10e-9
let tb = ta + 8*T
meas tran ivdd avg i(Vvdd) from=$&ta to=$&tb
let iavg_ua = -1e6*ivdd
echo "offset_mv = $&offset_mv"
echo "delay_ns = $&delay_ns"
echo "kick_fc = $&kick_fc"
echo "iavg_ua = $&iavg_ua"
echo "errors = $&errors"
echo "kick_vcm_q0_fc = $&kick_vcm_q0_fc"
echo "kick_vcm_q1_fc = $&kick_vcm_q1_fc"
echo "kick_vcm_r0_fc = $&kick_vcm_r0_fc"
echo "kick_vcm_r1_fc = $&kick_vcm_r1_fc"
echo "vcm_kick_mv = $&vcm_kick_mv"
echo "vcm_next_mv = $&vcm_next_mv"
* ---- VCM's impedance: R at 1 kHz, tau from its -3 dB point (Ivac's 1 A AC into VCM)
ac dec 40 100 100Meg
let zv = vm(vcm)
meas ac zlow find zv at=1e3
let z3 = zlow/sqrt(2)
meas ac f3 when zv=$&z3 fall=1
let vcm_r_kohm = zlow/1e3
let vcm_tau_us = 1e6/(2*pi*f3)
let vcm_c_pf = 1e12*vcm_tau_us*1e-6/zlow
* VRET follows VCM through the bias cell's X-stage replica: its share of a VCM move at 1 kHz
let gret = vm(vret)/vm(vcm)
meas ac vcm_vret_gain find gret at=1e3
echo "vcm_r_kohm = $&vcm_r_kohm"
echo "vcm_tau_us = $&vcm_tau_us"
echo "vcm_c_pf = $&vcm_c_pf"
echo "vcm_vret_gain = $&vcm_vret_gain"
.endc
.end
