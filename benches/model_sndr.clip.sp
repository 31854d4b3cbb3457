model_sndr.clip: each integrator's output swing limit (N1, N2 saturated), for the model's clip levels
* The loop filter of analog/modulator.sp (bias, Rs, both integrators, RD2, the DAC, wire loads)
* with D held and no servo, so that both integrators rail, as they do in overload:
*   (a) D = 1 (IDAC1 into X1), Ipd = 0: X1 receives 8 uA, N1 goes to its lower limit; R2 then
*       draws about 8 uA out of X2 (and OUT2 2 uA more), and N2 goes to its upper limit;
*   (b) D = 0, Ipd = 8 uA: X1 gives 8 uA, N1 goes to its upper limit and N2 to its lower.
* DC points: the open loop's states, the ones a modulator with its clock stopped also settles to
* (design note, Overload). An integrator held at its limit this way carries the full 8 uA of
* error, more than any in the running loop, so its level is the deepest the output reaches.
* Prints n1_hi_v, n1_lo_v, n2_hi_v, n2_lo_v: V(N) - V(VCM) at each limit, V.
* Run by model/blocks.py after $SIGNOFF_HEADER and $SIGNOFF_NETLIST; ROOT below is replaced with
* the project's root. Fails (no figure) unless each output is at least 0.6 V from VCM (the COA's
* sized swing), i.e. really saturated, and on the side the case drives it to.
.include ROOT/analog/modulator.sp
Vdd vdd 0 {vdd}
* IREF as benches/channel_bench.inc: 8 uA sunk, 1 Gohm beside it
Iref iref 0 8u
Rref iref 0 1G
* photodiode: Ipd (stepped by the control block), Cpd, 1 Gohm shunt
Ipd in 0 0
Cpd in 0 20p
Rpd in 0 1G
* D and DB held through 1 kohm, as the SR latch would hold them (case a: D = 1)
Vd dh 0 {vdd}
Rd dh d 1k
Vdb dbh 0 0
Rdb dbh db 1k
XLF vdd 0 in iref d db vcm x1 n1 x2 n2 loop_filter
* the comparator on N2 as its load (clock held low: reset)
XCMP vdd 0 vcm n2 clk q qb comparator
Vclk clk 0 0
Cq q 0 20f
Cqb qb 0 20f
* rshunt 1 Tohm: the DC-point aid of the held-channel decks (at most 3.5 pA a node)
.options rshunt=1e12
.control
set num_threads=1
op
let n1_lo_v = v(n1) - v(vcm)
let n2_hi_v = v(n2) - v(vcm)
* kept as variables: the next op makes a new plot
set n1lo = "$&n1_lo_v"
set n2hi = "$&n2_hi_v"
let vddv = v(vdd)
alter Vd dc = 0
alter Vdb dc = vddv
alter Ipd dc = 8u
op
let n1_hi_v = v(n1) - v(vcm)
let n2_lo_v = v(n2) - v(vcm)
let n1_lo_v = $n1lo
let n2_hi_v = $n2hi
echo "n1_hi_v = $&n1_hi_v"
echo "n1_lo_v = $&n1_lo_v"
echo "n2_hi_v = $&n2_hi_v"
echo "n2_lo_v = $&n2_lo_v"
if (n1_hi_v < 0.6) | (n2_hi_v < 0.6) | (n1_lo_v > -0.6) | (n2_lo_v > -0.6)
  echo "model_sndr.clip: an output is not saturated: no figure"
  quit 1
end
quit 0
.endc
.end
