* bias: bias lines from IREF, VCM = VDD/2, VRET follower
* Ports (architecture.md leaf table): VDD VSS IREF VBN VBNC VBP VBPC VCM VRET
*
* IREF leg: the bench sinks 8 uA out of IREF. The degenerated PMOS unit (RP0,
* MP0) is diode-connected through its cascode MPC0 and a resistor: the cascode
* drain is VBP, RB1 drops 8 uA x ~23 kohm = 0.185 V to VBPC (the cascode gate),
* RB2 separates the pin. The bias is driven by IREF alone: no self-biased loop,
* no start-up circuit (bench: bias_startup).
* PMOS unit (convention, R8 raised for noise): 8 uA = w=16u l=4u, source to VDD
* through rppd R8 = 100 kohm (w=1u l=388.9u, 0.8 V), cascode w=16u l=1u at VBPC;
* k x 8 uA copies use W x k and R8 / k.
* NMOS reference: a 2 x 8 uA PMOS copy feeds the NMOS unit (0.5 uA/um, l=4u) as
* a high-swing cascode diode: RN drops 16 uA x RN from VBNC (cascode gate) to
* VBN (the cascode drain, main gate).
* VCM: rppd divider 2 x 200 kohm (8.3 uA), cap_cmim 10 pF: tau = 1 us typical
* (pole 160 kHz > 50 kHz; DR-3).
* VRET: open-loop PMOS source follower MF (20 uA class A, no loop; DR-10).
* Its gate comes from a PMOS translinear chain: MV1 (gate VCM, source A) and MV3
* (diode from A) at equal current make node B = VCM; MV4 (diode from B, the
* follower's 1:10 replica) puts G one VSG below VCM, so VRET = G + VSG(MF) ~ VCM.
*
* Junctions: ad as pd ps from the kit's own formulas (z1 = 0.34u, z2 = 0.38u):
* ng = 1: ad = as = W z1, pd = ps = 2 (W + z1); even ng (drain inside):
* ad = W z2 / 2, as = (W/ng)(2 z1 + (ng-2)/2 z2), pd = (W/ng + z2) ng,
* ps = 2((W/ng)(2 + (ng-2)/2) + 2 z1 + (ng-2)/2 z2). Values in um^2 / um.

.subckt bias VDD VSS IREF VBN VBNC VBP VBPC VCM VRET

* ---- IREF leg: degenerated PMOS unit, diode-connected, high-swing cascode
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

* ---- NMOS high-swing cascode reference, 16 uA (PMOS copy k = 2)
XRP1 VDD SP1 VSS rppd w=1u l=194.4u b=0
XMP1 DP1 VBP SP1 SP1 sg13_hv_pmos w=32u l=4u ng=8 ad=6.08p as=7.28p pd=35u ps=43.6u
XMPC1 VBNC VBPC DP1 DP1 sg13_hv_pmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35u ps=43.6u
* VBNC - VBN = 16 uA x RN: main NMOS Vds = Vdsat + ~0.1 V at slow
XRN VBNC VBN VSS rppd w=1u l=69u b=0
* NMOS unit x 16 (0.5 uA/um at l=4u) and its cascode (same W, l=1u)
XMNC0 VBN VBNC SN0 VSS sg13_hv_nmos w=32u l=1u ng=16 ad=6.08p as=6.68p pd=38.1u ps=42.7u
XMN0 SN0 VBN VSS VSS sg13_hv_nmos w=32u l=4u ng=16 ad=6.08p as=6.68p pd=38.1u ps=42.7u

* ---- VCM = VDD/2: 2 x 200 kohm rppd, 10 pF cap_cmim, tau = 1 us
XRV1 VDD VCM VSS rppd w=1u l=777.8u b=0
XRV2 VCM VSS VSS rppd w=1u l=777.8u b=0
XCV VCM VSS cap_cmim w=81.6u l=81.6u

* ---- VRET follower and its level-shift chain
* local PMOS mirror for node A (A sits at VCM + VSG, above a degenerated copy's reach)
XMN2 SN2 VBN VSS VSS sg13_hv_nmos w=4u l=4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMNC2 GPD VBNC SN2 VSS sg13_hv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMPD GPD GPD VDD VDD sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 2 x the diode: 4 uA into A (2 uA to MV1, 2 uA down the chain)
XMPA A GPD VDD VDD sg13_hv_pmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
* MV1: PMOS follower from VCM (draws no current from the divider), 2 uA
XMV1 VSS VCM A A sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MV3: diode matched to MV1 (same W/L, same current): B = VCM
XMV3 B B A A sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* MV4: diode, 1:13 replica of MF (same 8u fingers, same L): G = B - VSG(MF)
* at 26 uA, i.e. 20 uA plus the dumps' mean 6 uA (4 to 8 uA over the range)
XMV4 G G B B sg13_hv_pmos w=16u l=2u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u
* chain sink, NMOS unit x 2 cascoded
XMNC3 G VBNC SN3 VSS sg13_hv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMN3 SN3 VBN VSS VSS sg13_hv_nmos w=4u l=4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* follower: 20 uA + dumps, 0.1 to 0.13 uA/um: gm ~ 0.4 mS, Rout ~ 2.5 kohm
XMF VSS G VRET VRET sg13_hv_pmos w=208u l=2u ng=26 ad=39.5p as=41.9p pd=218u ps=234u
* 20 uA pull-up: degenerated unit copy k = 2.5 (W = 40u, R8/2.5 = 40 kohm)
XRPF VDD SPF VSS rppd w=1u l=155.6u b=0
XMPF DPF VBP SPF SPF sg13_hv_pmos w=40u l=4u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
XMPFC VRET VBPC DPF DPF sg13_hv_pmos w=40u l=1u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
* hold-up cap: 20 pF with Rout ~ 2.5 kohm -> 3 MHz, ripple of the 12 uA dumps
XCR VRET VSS cap_cmim w=115.5u l=115.5u

.ends bias
