* coa_loop's circuit: both integrators in the loop, broken at each COA's OUTN for Tian's double
* injection; .included by coa_loop.sp (no load, or a load from coa_loop_load.py) and coa_loop_load_dc.sp
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
* 8 uA reference sunk out of the DAC's IREF (1 Gohm in parallel): VBP, VBPC from the DAC's reference
* leg, VBN, VBNC, VCM, VRET from the bias cell
IREF iref 0 8u
RIREF iref 0 1G
XBIAS vdd 0 vbn vbnc vbp vbpc vcm vret bias
* DAC held static with D = 0 (DB high): OUT1 dumps its 8 uA to VRET, OUT2 gives +2 uA into X2
VD d 0 0
VDB db 0 {vdd}
XDAC vdd 0 iref x1 x2 vret vret d db vbn vbnc vbp vbpc dac
* the drivers' static state with D = 0 as a first guess: GO1 high (OUT1 off), GD1 low (dumped), GO2
* low (OUT2 on), GD2 high; without it the cross-coupled NOR pairs drew Newton off and the unloaded
* DC point at fast failed (extracted COA)
.nodeset v(xdac.go1)={vdd} v(xdac.gd1)=0 v(xdac.go2)=0 v(xdac.gd2)={vdd}
* VBP and VBPC guessed at VDD less the reference leg's drop (R8's 0.8 V and VSG, typical): with the
* leg moved from the bias cell into the DAC (the same circuit, its nodes numbered otherwise) the
* unloaded DC point at typical failed every stepping without it (N1 at the rail, no figure)
.nodeset v(vbp)={vdd-1.83} v(vbpc)={vdd-2.02}
* comparator on N2, CLK held low
VCLK clk 0 0
Xcmp vdd 0 vcm n2 clk q qb comparator
* ---- integrator 1 ----
XCOA1 vdd 0 x1 vcm outp1 on1 vbn vbnc vbp vbpc coa
* OUTP into VRET through 150 kohm rppd, as in the modulator
XRO1 outp1 vret 0 rppd w=1u l=583.6u b=0
VI1 on1 n1 0 ac 0
II1 0 n1 0 ac 0
XC1 n1 x1 cap_cmim w=81.6u l=81.6u
XRS x1 in 0 rppd w=1u l=183u b=0
CPD in 0 20p
RPD in 0 1G
ES1 s1 0 n1 vcm 1
RS1 s1 s1f 1G
CS1 s1f 0 1
GS1 0 x1 s1f 0 100u
* DC loads that each OUTN sources, set by VLD (in amperes as volts): integrator 1 carries
* D x 8 uA - Ipd, -8 to +8 uA; integrator 2 R2's current and IDAC2, about 0.75 of that
* (coa_loop: iload = 0; coa_loop_load.py steps it)
VLD vld 0 dc {iload}
GL1 n1 0 vld 0 1
XR2 n1 x2 0 rppd w=1u l=342.2u b=0
* ---- integrator 2 ----
XCOA2 vdd 0 x2 vcm outp2 on2 vbn vbnc vbp vbpc coa
XRO2 outp2 vret 0 rppd w=1u l=583.6u b=0
* 47 kohm from X2 to VRET, as in the modulator
XRD2 x2 vret 0 rppd w=1u l=182.7u b=0
VI2 on2 n2 0 ac 0
II2 0 n2 0 ac 0
XC2 n2 x2 cap_cmim w=36.51u l=36.51u
ES2 s2 0 n2 vcm 1
RS2 s2 s2f 1G
CS2 s2f 0 1
GS2 0 x2 s2f 0 100u
GL2 n2 0 vld 0 0.75
* first guesses of the DC point: N at vdd/2, X 0.15 V below, the comparator reset
.nodeset v(n1)={vdd/2} v(n2)={vdd/2} v(x1)={vdd/2-0.15} v(x2)={vdd/2-0.15} v(s1f)=0 v(s2f)=0 v(q)=0 v(qb)={vdd}
.options method=gear reltol=1e-4
* rshunt: 1 Tohm from every node to ground, a DC-point aid for the extracted COA (its series
* resistor segments left the first matrix singular); at most 3.5 pA a node
.options rshunt=1e12
* X1 and X2 guessed at X's level (nodeset above) and vntol 10 uV, abstol 10 pA (ten times the defaults):
* with the limiters of M15/M16 the extracted COA's DC point at fast failed every stepping and fell to a
* transient op with the servos' 1 F caps at 0 (N1 at the rail, no figure); with both (neither alone) it
* converges, far finer than the AC analysis needs
.options vntol=1e-5 abstol=1e-11
