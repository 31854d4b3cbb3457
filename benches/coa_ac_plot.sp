coa_ac_plot: COA1's open-loop current gain and phase against frequency, for the datasheet
* benches/coa_ac.sp's circuit as it stands (integrator 1's load: C1 to an AC ground at X1's DC level,
* R2 into COA2's X; bench-made bias, VCM and VRET), written by wrdata to coa_ac.dat (columns:
* frequency, gain in dB, phase in degrees) for measure/plots.py (make coa-gain-phase-plot);
* it prints dc_gain_db, ugf_mhz and the phase at the UGF beside the data.
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
* VCM as the bias cell makes it: 8 uA into 206 kohm of rppd (the corner's resistance), 10 pF
IVCM 0 vcm 8u
XRV vcm 0 0 rppd w=1u l=802.1u b=0
CVCM vcm 0 10p
* VRET: a bench source at X's level (VCM - 0.16 V, coa_op); each OUTP into it through 150 kohm,
* as in the modulator
EVR vrets 0 vcm 0 1
VRO vrets vret -0.16
* bias lines from an 8 uA reference
IREF vdd vbn 8u
RIREF vdd vbn 1G
XMB vbn vbn 0 0 sg13_hv_nmos w=16u l=4u ad=9.6e-12 as=9.6e-12 pd=33.2e-6 ps=33.2e-6
IREFC vdd vbnc 2u
XMBC vbnc vbnc 0 0 sg13_hv_nmos w=1u l=7u ad=0.6e-12 as=0.6e-12 pd=3.2e-6 ps=3.2e-6
* ---- integrator 1: COA1 ----
XCOA1 vdd 0 xp1 vcm outp1 on1 vbn vbnc 0 0 coa
VMX1 x1 xp1 0 ac 0
VMO1 n1 on1 0
RRP1 outp1 vret 150k
XC1 n1 xg cap_cmim w=81.6u l=81.6u
EXG xg 0 x1f 0 1
EX1F x1s 0 x1 0 1
RX1F x1s x1f 1G
CX1F x1f 0 1
* photodiode side of X1
XRS x1 in 0 rppd w=1u l=183u b=0
CPD in 0 20p
RPD in 0 1G
* AC drive into X1
IAC 0 x1 dc 0 ac 1
* servo 1: holds N1 at VCM (current into X1 pulls N1 down)
ES1 s1 0 n1 vcm 1
RS1 s1 s1f 1G
CS1 s1f 0 1
GS1 0 x1 s1f 0 100u
* R2 into COA2's X
XR2 n1 x2 0 rppd w=1u l=342.2u b=0
* ---- integrator 2: COA2 ----
XCOA2 vdd 0 x2 vcm outp2 n2 vbn vbnc 0 0 coa
RRP2 outp2 vret 150k
XC2 n2 x2 cap_cmim w=36.51u l=36.51u
* the comparator's INN: 21.5 fF with CLK low, 25.7 fF with CLK high (AC at 10 MHz on the
* comparator cell, typical, schematic; design note, comparator)
CCMP n2 0 26f
ES2 s2 0 n2 vcm 1
RS2 s2 s2f 1G
CS2 s2f 0 1
GS2 0 x2 s2f 0 100u
.nodeset v(n1)={vdd/2} v(n2)={vdd/2} v(s1f)=0 v(s2f)=0
* klu: the sparse solver for the extracted COAs' 4,000 equations; at slow the same gain and UGF in
* 5.7 s against 91 s with the default solver (coa_loop and the held-channel decks keep the default:
* with KLU their DC points failed at fast and at typical)
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
op
let dn1 = v(n1) - v(vcm)
if abs(dn1) > 0.1
  echo "coa_ac_plot: N1 is $&dn1 V from VCM, more than 0.1 V: no figure"
  quit 1
end
ac dec 40 1 1g
let ai = i(vmo1)/i(vmx1)
let aidb = db(ai)
let aiph = 180/pi*cph(ai)
meas ac dc_gain_db find aidb at=10
meas ac ugf_hz when aidb=0 fall=1
meas ac ph_ugf_deg find aiph at=ugf_hz
let ugf_mhz = ugf_hz/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "ph_ugf_deg = $&ph_ugf_deg"
set wr_singlescale
set wr_vecnames
wrdata coa_ac.dat aidb aiph
.endc
.end
