* dac: one-bit current DAC, IDAC1 = 8 uA into OUT1 (D = 1), bipolar -/+2 uA into OUT2
* Degenerated cascoded PMOS sources, make-before-break steering; design note, DAC.
* The reference leg (IREF in, VBP and VBPC out to the bias cell) lives here, so that the
* reference device, IDAC1 and IDAC2 sit in one common-centroid array (design note, Matching plan).
.subckt dac VDD VSS IREF OUT1 OUT2 DUMP1 DUMP2 D DB VBN VBNC VBP VBPC

* ---- reference leg: degenerated PMOS unit, diode-connected, high-swing cascode
* R8 = 100 kohm: 0.8 V of degeneration (noise: R thermal + flicker / (1+gm R)^2)
XRP0 VDD SP0 VSS rppd w=1u l=388.9u b=0
* unit 8 uA, gm/ID ~ 5, Vdsat ~ 0.27 V
XMP0 DP0 VBP SP0 SP0 sg13_hv_pmos w=16u l=4u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
* cascode, unit; its source (DP0) sits ~0.40 V below SP0 at slow (Vdsat + 0.14)
XMPC0 VBP VBPC DP0 DP0 sg13_hv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
* VBP - VBPC = 8 uA x RB1 (~23 kohm, 0.185 V) sets the main device's Vsd
XRB1 VBP VBPC VSS rppd w=1u l=90u b=0
* pin separation: 8 uA x 2.6 kohm = 21 mV
XRB2 VBPC IREF VSS rppd w=1u l=10u b=0
* off NMOS (gate, source at VSS) as an n+/p-sub clamp: holds IREF near -0.6 V
* while VDD is 0 and the bench already sinks 8 uA (leak < 1 pA at 1.5 V)
XMDI IREF VSS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- IDAC1 = 8 uA: the PMOS unit, a 1:1 copy of the reference leg
XRS1 VDD S1 VSS rppd w=1u l=388.9u b=0
* drawn long (l=4u) for flicker noise: never at minimum length (DR-8)
XMS1 M1 VBP S1 S1 sg13_hv_pmos w=16u l=4u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
XMC1 C1 VBPC M1 M1 sg13_hv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
* steering pair 1: minimum switches (charge, Cgd feedthrough); Vsd ~ 20 mV on
XSO1 OUT1 GO1 C1 VDD sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSD1 DUMP1 GD1 C1 VDD sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- IDAC2 = 4 uA: unit copy k = 0.5 (W = 8u, R8 x 2 = 200 kohm)
XRS2 VDD S2 VSS rppd w=1u l=777.8u b=0
XMS2 M2 VBP S2 S2 sg13_hv_pmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
XMC2 C2 VBPC M2 M2 sg13_hv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
XSO2 OUT2 GO2 C2 VDD sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSD2 DUMP2 GD2 C2 VDD sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ---- fixed 2 uA sink at OUT2: NMOS unit x 2 (w=4u l=4u) cascoded at VBNC
XMKC OUT2 VBNC K2 VSS sg13_hv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMK K2 VBN VSS VSS sg13_hv_nmos w=4u l=4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* ---- make-before-break gate drivers: four NOR2, all alike
* Pull-down: two input NMOS (w=0.5u l=2u) into a long NMOS limiter NL (gate at
* VDD, w=0.5u l=8u) at the output: the switch gate falls in ~5 ns, so its Cgs
* coupling into the cascode node stays < 10% of IDAC1 (min_sum_frac), and the
* D/DB edges reach the held-low gate only through NL's channel. Pull-up: the input PMOS
* (l=1u) at VDD, the cross-coupled PMOS (w=0.5u l=6u) at the output: the rise
* (~8 ns) starts only after the pair's other gate has fallen: the overlap.
* D and DB each see two input NMOS and two input PMOS: ~5 fF.
* GO1 = NOR(D, GD1)
XA1N1 NA1 D VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XA1N2 NA1 GD1 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XA1NL GO1 VDD NA1 VSS sg13_hv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XA1P1 A1 D VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XA1P2 GO1 GD1 A1 VDD sg13_hv_pmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* GD1 = NOR(DB, GO1)
XB1N1 NB1 DB VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XB1N2 NB1 GO1 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XB1NL GD1 VDD NB1 VSS sg13_hv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XB1P1 B1 DB VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XB1P2 GD1 GO1 B1 VDD sg13_hv_pmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* GD2 = NOR(D, GO2)
XA2N1 NA2 D VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XA2N2 NA2 GO2 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XA2NL GD2 VDD NA2 VSS sg13_hv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XA2P1 A2 D VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XA2P2 GD2 GO2 A2 VDD sg13_hv_pmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* GO2 = NOR(DB, GD2)
XB2N1 NB2 DB VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XB2N2 NB2 GD2 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XB2NL GO2 VDD NB2 VSS sg13_hv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XB2P1 B2 DB VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XB2P2 GO2 GD2 B2 VDD sg13_hv_pmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* no estimated wire loads: the cell is drawn (layout/dac.py), and its extracted netlist carries them

.ends dac
