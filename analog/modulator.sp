* modulator: the PPG channel, a second-order CT delta-sigma modulator (CIFB, NRZ, one-bit current DAC)
* Not a leaf: decks .include it; loop and levels: design note, Loop.
.subckt modulator VDD VDDL VSS IN IREF CLK DOUT CLKL
XLF VDD VSS IN IREF Q QB VCM X1 N1 X2 N2 loop_filter
* comparator: INP = VCM, INN = N2; Q = 1 when N2 < VCM
XCMP VDD VSS VCM N2 CLK Q QB comparator
* level shifters to the 1.2 V decimator: the bit and the clock
XLSD VDD VDDL VSS Q DOUT level_shifter
XLSC VDD VDDL VSS CLK CLKL level_shifter
XW_Q Q VSS cparasitic c=15f
XW_QB QB VSS cparasitic c=15f
* on-chip supply decoupling: 20 pF on VDD (115 x 115 um cap_cmim) takes the comparator's and
* the DAC drivers' edge currents locally; 5 pF on VDDL (58 x 58 um) for the level shifters
XDCA VDD VSS cap_cmim w=115u l=115u
XDCL VDDL VSS cap_cmim w=58u l=58u
* Q, QB: comparator to DAC drivers and the bit shifter: about 120 um each
.ends modulator

* loop_filter: D = 1 puts IDAC1 into X1 and takes IDAC2/2 out of X2
.subckt loop_filter VDD VSS IN IREF D DB VCM X1 N1 X2 N2
* bias: VBN/VBNC from the DAC's VBP/VBPC, VCM from VSS, VRET (at the COAs' X level) for the dumps and OUTP
XBIAS VDD VSS VBN VBNC VBP VBPC VCM VRET bias
* Rs: isolates the photodiode's 20 pF from X1 (DR-6); rppd w=1u: 256.9 ohm/um + 70 ohm
* heads at res_typ (measured by sizing/modulator.py), so l = (47k - 70)/256.9 = 182.7 um
XRS IN X1 VSS rppd w=1u l=182.7u b=0
* integrator 1: COA1 with C1 = 10 pF (cap_cmim 1.5 fF/um2 + 40 aF/um edge:
* 81.6 x 81.6 um); the top plate (PLUS) on the virtual ground X1, the bottom plate,
* with its larger substrate capacitance, on the driven output N1. C1 doubled and R2 halved
* from 5 pF and 176 kohm (the same C1 R2, so the same loop): N1's ripple (Q/C1) and its mean's
* move with the density (R2 IDAC2 (d - 1/2)) both halve, so N1 stays within 0.6 V of VCM at
* 0.1 and 7.9 uA (overload; design note, Overload)
XCOA1 VDD VSS X1 VCM OP1 N1 VBN VBNC VBP VBPC coa
* OUTP returned to VRET through 150 kohm rppd: a saturated COA's OUTP then draws at most about
* 12 uA and moves VRET (the dumps' node) by tens of mV, not by volts; in normal running OUTP
* carries the integrator's current (+-8 uA peak) and swings up to +-1.2 V, inside its compliance
XRO1 OP1 VRET VSS rppd w=1u l=583.6u b=0
XC1 X1 N1 cap_cmim w=81.6u l=81.6u
* R2 = 88 kohm: (88k - 70)/256.9 = 342.2 um of w=1u rppd; sets tz with C1 and IDAC2
XR2 N1 X2 VSS rppd w=1u l=342.2u b=0
* integrator 2: COA2 (the same cell) with C2 = 2.0 pF (36.5 x 36.5 um)
XCOA2 VDD VSS X2 VCM OP2 N2 VBN VBNC VBP VBPC coa
* RD2 = 47 kohm from X2 to VRET (X's level): at the crossover it takes part of C2's feedback
* current, as Rs does at X1, so integrator 2's loop crosses lower (coa_loop, extracted COA,
* slow: 50.0 deg without it, 58.0 with it); at DC it carries only (VRET - X2) / 47k, 0.13 uA
XRD2 X2 VRET VSS rppd w=1u l=182.7u b=0
XRO2 OP2 VRET VSS rppd w=1u l=583.6u b=0
XC2 X2 N2 cap_cmim w=36.5u l=36.5u
* DAC: OUT1 (0/8 uA) into X1, OUT2 (-+2 uA) into X2, dumps into VRET; its reference leg takes
* IREF and makes VBP, VBPC for the bias cell and the COAs
XDAC VDD VSS IREF X1 X2 VRET VRET D DB VBN VBNC VBP VBPC dac
* estimated wire loads (kit cparasitic; about 0.1 fF per um of Metal2 to substrate at
* minimum width, plus vias and fringe)
XW_X1 X1 VSS cparasitic c=20f
* X1: Rs end, COA1 X, C1 top plate, DAC OUT1: about 150 um of wire
XW_N1 N1 VSS cparasitic c=15f
* N1: COA1 OUTN, C1 bottom plate, R2 end: about 120 um
XW_X2 X2 VSS cparasitic c=20f
* X2: R2 end, COA2 X, C2 top plate, DAC OUT2: about 150 um
XW_N2 N2 VSS cparasitic c=15f
* N2: COA2 OUTN, C2 bottom plate, comparator INN: about 120 um
XW_VCM VCM VSS cparasitic c=40f
* VCM: bias cell to both COA Y pins and the comparator: about 400 um
XW_VRET VRET VSS cparasitic c=40f
* VRET: bias to both COA OUTP and the DAC dumps: about 400 um
XW_BN VBN VSS cparasitic c=30f
XW_BNC VBNC VSS cparasitic c=30f
XW_BP VBP VSS cparasitic c=30f
XW_BPC VBPC VSS cparasitic c=30f
* bias lines: bias cell to two COAs and the DAC: about 300 um each
.ends loop_filter
