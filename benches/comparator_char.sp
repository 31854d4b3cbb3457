comparator characterisation: offset, delay at 1 mV overdrive, kickback, average current
* signoff supplies the models, .temp, .param vdd/vddl and the cells (comparator,
* level_shifter). Figures (names read by the model; keep them):
*   offset_mv  input-referred offset V(INP) - V(INN) at the trip point, by bisection
*   delay_ns   CLK(50%) -> Q or QB (50%), the worse of rise and fall, 1 mV beyond the trip point
*   kick_fc    peak charge pushed into INN's 2 pF in a decision (in fC)
*   iavg_ua    average VDD current over 8 periods of alternating decisions (the most activity)
*   errors     wrong or late decisions in the alternating +-1 mV run (no hysteresis: 0)

* supplies through 1 ohm
Vvdd  vdds  0 {vdd}
Rvdd  vdds  vdd 1
Vvddl vddls 0 {vddl}
Rvddl vddls vddl 1

* CLK: 5.12 MHz (T = 195.3125 ns), 1 ns edges, 50 ohm; rising edge k at 20 ns + k T
Vclk clks 0 PULSE(0 {vdd} 20n 1n 1n 96.65625n 195.3125n)
Rclk clks clk 50

* INP: the VCM node of the resistive divider: 80 kohm and 4 pF
Vcm  cm  0 1.65
Rinp cm  inp 80k
Cinp inp 0 4p

* INN: COA2's output: 1 Mohm output resistance and C2 = 2 pF to the virtual ground X2
* (1.65 V). Voff moves X2 for the search; Vod adds -+1 mV, switched mid-way in each reset
* phase from 130 ns on (edge 1: INN 1 mV below the trip point, so Q = 1; edge 2: above).
Vx2  x2a 0 1.65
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
.save v(clk) v(q) v(qb) v(inn) v(inp) v(x2) v(vdd) i(Vvdd)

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
.endc
.end
