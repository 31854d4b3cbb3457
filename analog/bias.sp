* bias: NMOS bias lines from VBP/VBPC, VCM from VSS, a replica of the COAs' X stage (XREP) and the VRET follower
* Ports VDD VSS VBN VBNC VBP VBPC VCM VRET; structure and junction formulas: design note, Bias.
* VBP and VBPC come in from the DAC, whose reference leg (IREF in) sits in one common-centroid
* array with IDAC1 and IDAC2 (design note, Matching plan of the DAC); every PMOS here is a
* degenerated unit copy of that leg (W x k, R8 / k, cascode at VBPC).

.subckt bias VDD VSS VBN VBNC VBP VBPC VCM VRET

* ---- NMOS high-swing cascode reference, 16 uA (PMOS copy k = 2)
XRP1 VDD SP1 VSS rppd w=1u l=194.4u b=0
XMP1 DP1 VBP SP1 SP1 sg13_hv_pmos w=32u l=4u ng=8 ad=6.08p as=7.28p pd=35u ps=43.6u
XMPC1 VBNC VBPC DP1 DP1 sg13_hv_pmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35u ps=43.6u
* VBNC - VBN = 16 uA x RN: main NMOS Vds = Vdsat + ~0.1 V at slow
XRN VBNC VBN VSS rppd w=1u l=69u b=0
* NMOS unit x 16 (0.5 uA/um at l=4u) and its cascode (same W, l=1u)
XMNC0 VBN VBNC SN0 VSS sg13_hv_nmos w=32u l=1u ng=16 ad=6.08p as=6.68p pd=38.1u ps=42.7u
XMN0 SN0 VBN VSS VSS sg13_hv_nmos w=32u l=4u ng=16 ad=6.08p as=6.68p pd=38.1u ps=42.7u

* ---- VCM from VSS: a cascoded unit copy of IREF (8 uA) into 206 kohm rppd, so that VDD is not in
* it (the photodiode's anode is on VSS); 5 pF cap_cmim: tau = 1.0 us (DR-3: <= 3 us, settled 5 us after the ramp)
XRPV VDD SPV VSS rppd w=1u l=388.9u b=0
XMPV DPV VBP SPV SPV sg13_hv_pmos w=16u l=4u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
XMPVC VCM VBPC DPV DPV sg13_hv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
* 8 uA x 206 kohm = 1.65 V (typical; the rppd corners move it by +-10%)
XRV VCM VSS VSS rppd w=1u l=802.1u b=0
XCV VCM VSS cap_cmim w=57.7u l=57.7u

* ---- XREP: a half-size replica of the COA's X stage (level shifters from Y = VCM, class AB pair),
* its X node loaded by a gate only, so that it sits where the COAs' virtual grounds sit at every
* corner (X - Y is the NMOS follower's body effect against the PMOS pair's VSG); VRET follows it
* 3 uA into AR from the local PMOS mirror (COA: MPSA less the local loop's IQ/2, halved)
XMRSA AR GPD VDD VDD sg13_hv_pmos w=6u l=4u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
* MPA / 2: PMOS follower from VCM, well on its source
XMRA VSS VCM AR AR sg13_hv_pmos w=22.5u l=1u ng=1 ad=7.65p as=7.65p pd=45.7u ps=45.7u
* MNB / 2: NMOS follower from VCM
XMRB VDD VCM BR VSS sg13_hv_nmos w=30u l=0.6u ng=2 ad=5.7p as=10.2p pd=30.8u ps=61.4u
* 3 uA out of BR: NMOS unit x 1.5, cascoded
XMRSBC BR VBNC SRB VSS sg13_hv_nmos w=6u l=1u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
XMRSB SRB VBN VSS VSS sg13_hv_nmos w=6u l=4u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
* MNX / 2 and MPX / 2: the class AB pair, 0.87 uA (typical) through XREP
XMRNX VDD AR XREP VSS sg13_hv_nmos w=3.5u l=0.45u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMRPX VSS BR XREP XREP sg13_hv_pmos w=7u l=0.45u ng=2 ad=1.33p as=2.38p pd=7.76u ps=15.4u

* ---- VRET follower and its level-shift chain
* local PMOS mirror for node A (A sits at VCM + VSG, above a degenerated copy's reach)
XMN2 SN2 VBN VSS VSS sg13_hv_nmos w=4u l=4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMNC2 GPD VBNC SN2 VSS sg13_hv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMPD GPD GPD VDD VDD sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 2 x the diode: 4 uA into A (2 uA to MV1, 2 uA down the chain)
XMPA A GPD VDD VDD sg13_hv_pmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
* MV1: PMOS follower from XREP (a gate: the replica's X carries no current), 2 uA
XMV1 VSS XREP A A sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MV3: diode matched to MV1 (same W/L, same current): B = XREP
XMV3 B B A A sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MV4: diode at MF's density (same L): G = B - VSG(MF) at 66 uA, i.e. the 60 uA pull-up plus the
* dumps' mean 6 uA (4 to 8 uA over the range): 208 um x 2 uA / 66 uA = 6.3 um
XMV4 G G B B sg13_hv_pmos w=6.3u l=2u ng=1 ad=2.14p as=2.14p pd=13.28u ps=13.28u
* chain sink, NMOS unit x 2 cascoded
XMNC3 G VBNC SN3 VSS sg13_hv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMN3 SN3 VBN VSS VSS sg13_hv_nmos w=4u l=4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* follower: 60 uA + dumps, 0.3 uA/um: Rout about 1 kohm. With 20 uA VRET moved 49 / 58 / 61 mV in
* overload (saturated COAs' OUTP), 40 uA: 35 / 38 / 52, 60 uA: 31 / 30 / 41 mV (make overload, schematic)
XMF VSS G VRET VRET sg13_hv_pmos w=208u l=2u ng=26 ad=39.5p as=41.9p pd=218u ps=234u
* 60 uA pull-up: degenerated unit copy k = 7.5 (W = 120u, R8/7.5 = 13.3 kohm)
XRPF VDD SPF VSS rppd w=1u l=51.9u b=0
XMPF DPF VBP SPF SPF sg13_hv_pmos w=120u l=4u ng=30 ad=22.8p as=24.32p pd=131.4u ps=140.2u
XMPFC VRET VBPC DPF DPF sg13_hv_pmos w=120u l=1u ng=30 ad=22.8p as=24.32p pd=131.4u ps=140.2u
* hold-up cap: 20 pF with Rout about 1 kohm -> 8 MHz, ripple of the 12 uA dumps
XCR VRET VSS cap_cmim w=115.5u l=115.5u

.ends bias
