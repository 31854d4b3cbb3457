* The channel's loop filter with the DAC held (D, DB static) and a noiseless bench servo
* below 1 Hz around each integrator (DR-4), for the DC and .noise benches (noise,
* offset). The including deck sets {iin} and {dhold} (1: DAC on, 0: off).
*
* The servo of integrator k senses V(Nk) - V(VCM), low-passes it at 0.1 Hz and feeds a
* current into Xk through a proportional-plus-integral gain (zero at 3 mHz): the integral
* term holds Nk at VCM exactly at DC (the .op); the loop it closes with the integrator
* crosses over near 0.03 Hz with about 65 deg of margin, and at 100 Hz it is 70 dB below
* unity, so the noise transfer above 100 Hz is the channel's own. Controlled sources and capacitors are
* noiseless in ngspice; the "resistors" here are G elements for that reason.
.param tper = 195.3125n
Vdd vdd 0 {vdd}
Iref iref 0 8u
Rref iref 0 1G
Ipd in 0 dc {iin} ac 1
Cpd in 0 20p
Rpd in 0 1G
* D and DB held through 1 kohm, as the SR latch would hold them
Vd dh 0 {dhold*vdd}
Rd dh d 1k
Vdb dbh 0 {(1-dhold)*vdd}
Rdb dbh db 1k
XLF vdd 0 in iref d db vcm x1 n1 x2 n2 loop_filter
* the comparator on N2 as its load (clock held low: reset, inputs at their gate load)
XCMP vdd 0 vcm n2 clk q qb comparator
Vclk clk 0 0
Cq q 0 20f
Cqb qb 0 20f
* The integral nodes i1, i2 are scaled (1e8 F, 2e-6 A/V out) so that they sit at a few volts
* when the servo supplies the DAC's held-on imbalance (4 uA): the loop is the same as with
* 1 F and 2e-14 A/V, and the DC Newton solve no longer meets 1e8 V nodes. Gl1, Gl2 give
* the integral a finite DC gain (0.4 mA/V of servo transconductance: 10 mV of error at
* 4 uA), so that the operating point has a regular matrix; its pole, near 1e-11 Hz,
* leaves the loop's dynamics as they were.
.nodeset v(n1)={vdd/2} v(n2)={vdd/2}
* rshunt 1 Tohm from every node to ground: a DC-point aid for the extracted COA (at ff, 3.135 V,
* 70 C the noise and psr DC points failed without it); at most 3.5 pA a node, and its thermal
* noise, 0.13 fA/rtHz a node, is far below the channel's
.options rshunt=1e12
* servo 1: e = V(n1) - V(vcm) -> 0.1 Hz low-pass (s1) -> PI -> current into x1
Ge1 0 s1 n1 vcm 1
Gr1 s1 0 s1 0 1
Cs1 s1 0 1.59
Gi1 0 i1 s1 0 1
Ci1 i1 0 1e8
Gl1 i1 0 i1 0 5e-3
Gf1 0 xs1 i1 0 2e-6
Gp1 0 xs1 s1 0 1e-12
* the servo's current into X1, read by the offset bench as i(Vsv1)
Vsv1 xs1 x1 0
* servo 2: the same around integrator 2, into x2 (C2 = 2 pF)
Ge2 0 s2 n2 vcm 1
Gr2 s2 0 s2 0 1
Cs2 s2 0 1.59
Gi2 0 i2 s2 0 1
Ci2 i2 0 1e8
Gl2 i2 0 i2 0 2e-3
Gf2 0 xs2 i2 0 0.8e-6
Gp2 0 xs2 s2 0 0.4e-12
Vsv2 xs2 x2 0
