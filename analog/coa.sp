* coa: current operational amplifier (COA) after Awad and Soliman, adapted to one 3.3 V supply
* CCII+ class AB X stage, degenerated Z copy, class AB floating transconductor; design note, COA.
.subckt coa VDD VSS X Y OUTP OUTN VBN VBNC VBP VBPC
*
* ---- local bias from VBN/VBNC (unit 0.5 uA/um at L = 4 um, cascode L = 1 um) ----
* 2 uA unit sink for the PMOS bias diode
XMBN1 nb1 VBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1 ad=2.400e-12 as=2.400e-12 pd=9.200e-06 ps=9.200e-06
XMBN1C VPB VBNC nb1 VSS sg13_hv_nmos w=4u l=1u ng=1 ad=2.400e-12 as=2.400e-12 pd=9.200e-06 ps=9.200e-06
* PMOS bias diode VPB: L = 4 um, gm/ID 8 at 2 uA (copies: same L, W scaled)
XMBP1 VPB VPB VDD VDD sg13_hv_pmos w=12u l=4u ng=1 ad=7.200e-12 as=7.200e-12 pd=2.520e-05 ps=2.520e-05
* 1 uA for VPCZ
XMBN2 nb2 VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ad=1.200e-12 as=1.200e-12 pd=5.200e-06 ps=5.200e-06
XMBN2C VPCZ VBNC nb2 VSS sg13_hv_nmos w=2u l=1u ng=1 ad=1.200e-12 as=1.200e-12 pd=5.200e-06 ps=5.200e-06
* VPCZ = VDD - 1.51 V: long diode; splits the Z side's headroom between mirror and cascode (coa_op, fast)
XMCPZ VPCZ VPCZ VDD VDD sg13_hv_pmos w=1u l=11u ng=1 ad=6.000e-13 as=6.000e-13 pd=3.200e-06 ps=3.200e-06
* 1 uA for VPCO
XMBN3 nb3 VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ad=1.200e-12 as=1.200e-12 pd=5.200e-06 ps=5.200e-06
XMBN3C VPCO VBNC nb3 VSS sg13_hv_nmos w=2u l=1u ng=1 ad=1.200e-12 as=1.200e-12 pd=5.200e-06 ps=5.200e-06
* VPCO about VDD - 1.3 V (l = 6.5 um, was 5.5 before the output pairs' standby rose by 1.25 for review R-10):
* M13 stays 22 mV into saturation at slow (coa_op), OUTN keeps 0.25 V of up-swing there
XMCPO VPCO VPCO VDD VDD sg13_hv_pmos w=1u l=6.5u ng=1 ad=6.000e-13 as=6.000e-13 pd=3.200e-06 ps=3.200e-06
* 1 uA for VNCZ
XMBP2 VNCZ VPB VDD VDD sg13_hv_pmos w=6u l=4u ng=1 ad=3.600e-12 as=3.600e-12 pd=1.320e-05 ps=1.320e-05
* VNCZ = 1.35 V: long diode; splits the Z side's headroom between mirror and cascode (coa_op, fast)
XMCNZ VNCZ VNCZ VSS VSS sg13_hv_nmos w=1u l=26.5u ng=1 ad=6.000e-13 as=6.000e-13 pd=3.200e-06 ps=3.200e-06
* 1 uA for VNCO
XMBP3 VNCO VPB VDD VDD sg13_hv_pmos w=6u l=4u ng=1 ad=3.600e-12 as=3.600e-12 pd=1.320e-05 ps=1.320e-05
* VNCO = 1.11 V: output NMOS mains keep VDS about 0.31 V at standby
XMCNO VNCO VNCO VSS VSS sg13_hv_nmos w=1u l=12u ng=1 ad=6.000e-13 as=6.000e-13 pd=3.200e-06 ps=3.200e-06
*
* ---- X stage: level shifters from Y and the class AB X pair (one VGSn + VSGp translinear loop) ----
* 6.5 uA into A (4.5 to MPA, 2 to MZN3); L = 4 um, VSD >= 0.65 V at slow
XMPSA A VPB VDD VDD sg13_hv_pmos w=41u l=4u ng=1 ad=2.460e-11 as=2.460e-11 pd=8.320e-05 ps=8.320e-05
* PMOS follower, A = Y + VSG: weak inversion (gm/ID 18), W sets the quiescent current
XMPA VSS Y A A sg13_hv_pmos w=45u l=1u ng=1 ad=2.700e-11 as=2.700e-11 pd=9.120e-05 ps=9.120e-05
* NMOS follower, B = Y - VGS: wide, weak inversion, keeps VGS low against its body effect
XMNB VDD Y B VSS sg13_hv_nmos w=60u l=0.6u ng=4 ad=1.800e-11 as=2.700e-11 pd=6.240e-05 ps=9.360e-05
* 6.4 uA sink from B (4.5 to MNB, 2 from MZP3): 13 VBN units, cascoded
XMNSB nsb VBN VSS VSS sg13_hv_nmos w=13u l=4u ng=1 ad=7.800e-12 as=7.800e-12 pd=2.720e-05 ps=2.720e-05
XMNSBC B VBNC nsb VSS sg13_hv_nmos w=13u l=1u ng=1 ad=7.800e-12 as=7.800e-12 pd=2.720e-05 ps=2.720e-05
* X pair NMOS: weak inversion at 1.73 uA (gm/ID 25); W sets IQ in the loop, low for the Z copy's noise
XMNX DP A X VSS sg13_hv_nmos w=7u l=0.45u ng=2 ad=2.100e-12 as=4.200e-12 pd=8.200e-06 ps=1.640e-05
* X pair PMOS: weak inversion at 1.73 uA (gm/ID 19), well tied to X
XMPX DN B X X sg13_hv_pmos w=14u l=0.45u ng=4 ad=4.200e-12 as=6.300e-12 pd=1.640e-05 ps=2.460e-05
*
* ---- Z mirrors: 1:1 copies of I(MNX) (PMOS) and I(MPX) (NMOS), wide-swing cascoded ----
* Degeneration heavy in band, bypassed above it: R = 150 kohm (IR 0.26 V, gm R about 5) cuts the
* mirrors' flicker noise and mismatch by (R + 1/gm)^2; C = 1 pF across each R (1.06 MHz) keeps the
* mirror fast at the UGF; the same R || C on both sides holds the 1:1 ratio at every frequency.
* 150 kohm rppd (585 squares)
XRZP1 VDD sp1 VSS rppd w=1u l=585u b=0
XRZP2 VDD sp2 VSS rppd w=1u l=585u b=0
* 1 pF bypass (bottom plate on the rail)
XCBP1 sp1 VDD cap_cmim w=25.8u l=25.8u
XCBP2 sp2 VDD cap_cmim w=25.8u l=25.8u
* PMOS mirror: L = 0.6 um keeps its pole far above the UGF; gm/ID 14 at 1.73 uA
XMZP1 dp1 DP sp1 VDD sg13_hv_pmos w=6u l=0.6u ng=2 ad=1.800e-12 as=3.600e-12 pd=7.200e-06 ps=1.440e-05
XMZP2 dp2 DP sp2 VDD sg13_hv_pmos w=6u l=0.6u ng=2 ad=1.800e-12 as=3.600e-12 pd=7.200e-06 ps=1.440e-05
* cascodes (VPCZ): L = 1 um for Z-node resistance (DC gain)
XMZP1C DP VPCZ dp1 VDD sg13_hv_pmos w=6u l=1u ng=1 ad=3.600e-12 as=3.600e-12 pd=1.320e-05 ps=1.320e-05
XMZP2C ZP VPCZ dp2 VDD sg13_hv_pmos w=6u l=1u ng=1 ad=3.600e-12 as=3.600e-12 pd=1.320e-05 ps=1.320e-05
* 150 kohm rppd and 1 pF, as the PMOS side
XRZN1 sn1 VSS VSS rppd w=1u l=585u b=0
XRZN2 sn2 VSS VSS rppd w=1u l=585u b=0
XCBN1 sn1 VSS cap_cmim w=25.8u l=25.8u
XCBN2 sn2 VSS cap_cmim w=25.8u l=25.8u
* NMOS mirror: L = 1 um, gm/ID 17 at 1.73 uA
XMZN1 dn1 DN sn1 VSS sg13_hv_nmos w=6u l=1u ng=2 ad=1.800e-12 as=3.600e-12 pd=7.200e-06 ps=1.440e-05
XMZN2 dn2 DN sn2 VSS sg13_hv_nmos w=6u l=1u ng=2 ad=1.800e-12 as=3.600e-12 pd=7.200e-06 ps=1.440e-05
* cascodes (VNCZ), L = 1 um
XMZN1C DN VNCZ dn1 VSS sg13_hv_nmos w=4u l=1u ng=1 ad=2.400e-12 as=2.400e-12 pd=9.200e-06 ps=9.200e-06
XMZN2C ZN VNCZ dn2 VSS sg13_hv_nmos w=4u l=1u ng=1 ad=2.400e-12 as=2.400e-12 pd=9.200e-06 ps=9.200e-06
*
* ---- local loop: half copies cross-fed to the level shifters (lower the X impedance) ----
* 2 x 150 kohm with 0.5 pF: the half copy keeps the mirror's R and RC
XRZP3a VDD sp3m VSS rppd w=1u l=585u b=0
XRZP3b sp3m sp3 VSS rppd w=1u l=585u b=0
XCBP3 sp3 VDD cap_cmim w=18.3u l=18.3u
* copies I(MNX)/2 into B
XMZP3 B DP sp3 VDD sg13_hv_pmos w=3u l=0.6u ng=1 ad=1.800e-12 as=1.800e-12 pd=7.200e-06 ps=7.200e-06
* 2 x 150 kohm with 0.5 pF
XRZN3a sn3 sn3m VSS rppd w=1u l=585u b=0
XRZN3b sn3m VSS VSS rppd w=1u l=585u b=0
XCBN3 sn3 VSS cap_cmim w=18.3u l=18.3u
* copies I(MPX)/2 out of A
XMZN3 A DN sn3 VSS sg13_hv_nmos w=3u l=1u ng=1 ad=1.800e-12 as=1.800e-12 pd=7.200e-06 ps=7.200e-06
*
* ---- compensation: C_Z at Z, 0.231 pF to each rail (plus about 0.2 pF of device capacitance) ----
* 0.231 pF (was 0.322): gives back the UGF that the limiters of M15/M16 take (UGF 17.4 MHz at slow, coa_ac)
* C_Z half at ZP, to VDD (the PMOS gates' reference)
XCZP ZP VDD cap_cmim w=12.4u l=12.4u
* C_Z half at ZN, to VSS (the NMOS gates' reference)
XCZN ZN VSS cap_cmim w=12.4u l=12.4u
* 0.45 pF from ZP to ZN (review R-10): the halves above set the common mode, the dominant pole; this one
* holds ZP and ZN together at the UGF when the floating pair MFP1/MFN1 starves under an output load
* (OUTN sourcing 4 uA left ZP and ZN 85 deg apart at 15 MHz, schematic, typical). Phase margin under load, extracted,
* slow: 50.5 deg without it, 58.1 with it and the higher standby below (coa_loop_load)
XCZZ ZP ZN cap_cmim w=17.4u l=17.4u
*
* ---- floating class-AB controls (gates from the replica stacks rn1, rp1) ----
* between ZP and ZN; carry the Z-mirror current (1.73 uA, typical); PMOS well to its source
XMFP1 ZN rp1 ZP ZP sg13_hv_pmos w=8u l=1u ng=1 ad=4.800e-12 as=4.800e-12 pd=1.720e-05 ps=1.720e-05
XMFN1 ZP rn1 ZN VSS sg13_hv_nmos w=5u l=1u ng=1 ad=3.000e-12 as=3.000e-12 pd=1.120e-05 ps=1.120e-05
* between GP2 and W, same sizes
XMFP2 W rp1 GP2 GP2 sg13_hv_pmos w=8u l=1u ng=1 ad=4.800e-12 as=4.800e-12 pd=1.720e-05 ps=1.720e-05
XMFN2 GP2 rn1 W VSS sg13_hv_nmos w=5u l=1u ng=1 ad=3.000e-12 as=3.000e-12 pd=1.120e-05 ps=1.120e-05
* 3.8 uA into GP2 (PMOS copy of VPB)
XMPT2 GP2 VPB VDD VDD sg13_hv_pmos w=24u l=4u ng=1 ad=1.440e-11 as=1.440e-11 pd=4.920e-05 ps=4.920e-05
* 3.9 uA out of W (8 VBN units, cascoded): matches MPT2
XMNB2 nb2b VBN VSS VSS sg13_hv_nmos w=8u l=4u ng=1 ad=4.800e-12 as=4.800e-12 pd=1.720e-05 ps=1.720e-05
XMNB2C W VBNC nb2b VSS sg13_hv_nmos w=8u l=1u ng=1 ad=4.800e-12 as=4.800e-12 pd=1.720e-05 ps=1.720e-05
*
* ---- replica stacks for the floating gates, 1.25 uA each: MR14/MR13 at the output pairs' density, MRFN/MRFP at the floating pairs' ----
* 1.25 uA (was 1 uA): the four output pairs' standby rises by about 1.25, their gm with it (review R-10, R-12):
* UGF at fast 14.9 -> 16.3 MHz extracted, and an output load of 8 uA moves gm less against the standby
* 1.25 uA into the NMOS stack
XMBP4 rn1 VPB VDD VDD sg13_hv_pmos w=7.5u l=4u ng=1 ad=4.500e-12 as=4.500e-12 pd=1.620e-05 ps=1.620e-05
* replica of MFN (2.4 um at 1.25 uA = MFN's 5 um at about 2.5 uA)
XMRFN rn1 rn1 rn0 VSS sg13_hv_nmos w=2.4u l=1u ng=1 ad=1.440e-12 as=1.440e-12 pd=6.000e-06 ps=6.000e-06
* replica of M14 (0.5 um at 1.25 uA: M14 at about 5 uA)
XMR14 rn0 rn0 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 ad=3.000e-13 as=3.000e-13 pd=2.200e-06 ps=2.200e-06
* replica of M13 (1.33 um at 1.25 uA: M13 at about 5 uA)
XMR13 rp0 rp0 VDD VDD sg13_hv_pmos w=1.33u l=1u ng=1 ad=7.980e-13 as=7.980e-13 pd=3.860e-06 ps=3.860e-06
* replica of MFP, well to its source
XMRFP rp1 rp1 rp0 rp0 sg13_hv_pmos w=3.8u l=1u ng=1 ad=2.280e-12 as=2.280e-12 pd=8.800e-06 ps=8.800e-06
* 1.25 uA out of the PMOS stack
XMBN4 nb4 VBN VSS VSS sg13_hv_nmos w=2.5u l=4u ng=1 ad=1.500e-12 as=1.500e-12 pd=6.200e-06 ps=6.200e-06
XMBN4C rp1 VBNC nb4 VSS sg13_hv_nmos w=2.5u l=1u ng=1 ad=1.500e-12 as=1.500e-12 pd=6.200e-06 ps=6.200e-06
*
* ---- output: four equal CMOS pairs (PMOS 6/1, NMOS 2.25/1), standby about 4.6 uA each; gm/ID 9 ----
* pair 13/14 (from Z) -> OUTP
XM13 o13 ZP VDD VDD sg13_hv_pmos w=6u l=1u ng=1 ad=3.600e-12 as=3.600e-12 pd=1.320e-05 ps=1.320e-05
* high-swing cascode (VPCO), L = 1 um
XM13C OUTP VPCO o13 VDD sg13_hv_pmos w=6u l=1u ng=1 ad=3.600e-12 as=3.600e-12 pd=1.320e-05 ps=1.320e-05
XM14 o14 ZN VSS VSS sg13_hv_nmos w=2.25u l=1u ng=1 ad=1.350e-12 as=1.350e-12 pd=5.700e-06 ps=5.700e-06
* high-swing cascode (VNCO)
XM14C OUTP VNCO o14 VSS sg13_hv_nmos w=4.5u l=1u ng=1 ad=2.700e-12 as=2.700e-12 pd=1.020e-05 ps=1.020e-05
* pair 15/16 (from Z) -> W, each through a current limiter (review R-8)
XM15 W ZP s15 VDD sg13_hv_pmos w=6u l=1u ng=1 ad=3.600e-12 as=3.600e-12 pd=1.320e-05 ps=1.320e-05
XM16 W ZN s16 VSS sg13_hv_nmos w=2.25u l=1u ng=1 ad=1.350e-12 as=1.350e-12 pd=5.700e-06 ps=5.700e-06
* limiters: a railed Z node would drive M15 (M16) into the diode at W with about 0.3 mA; these saturate at
* about 30 uA, 6.5 times the standby and 1.6 times the largest in-loop peak (18.4 uA: overload, slow, 0.1 uA),
* and sit in triode (14 mV) at standby; L = 1 um keeps them small (a fifth of the area at the bias's L = 4 um)
* PMOS on VPB: 0.81 uA/um at L = 1 um and MBP1's VSG, so 36 um, six whole 6 um fingers, for 29 uA
XML15 s15 VPB VDD VDD sg13_hv_pmos w=36u l=1u ng=6 ad=1.080e-11 as=1.440e-11 pd=3.960e-05 ps=5.280e-05
* NMOS on VBN: 1.47 uA/um at L = 1 um and a VBN unit's VGS, so 20 um for 30 uA (4 fingers of 5 um)
XML16 s16 VBN VSS VSS sg13_hv_nmos w=20u l=1u ng=4 ad=6.000e-12 as=9.000e-12 pd=2.240e-05 ps=3.360e-05
* pair 17/18: class-AB diode at W
XM17 W GP2 VDD VDD sg13_hv_pmos w=6u l=1u ng=1 ad=3.600e-12 as=3.600e-12 pd=1.320e-05 ps=1.320e-05
XM18 W W VSS VSS sg13_hv_nmos w=2.25u l=1u ng=1 ad=1.350e-12 as=1.350e-12 pd=5.700e-06 ps=5.700e-06
* pair 19/20 (copy of 17/18) -> OUTN
XM19 o19 GP2 VDD VDD sg13_hv_pmos w=6u l=1u ng=1 ad=3.600e-12 as=3.600e-12 pd=1.320e-05 ps=1.320e-05
* high-swing cascode
XM19C OUTN VPCO o19 VDD sg13_hv_pmos w=6u l=1u ng=1 ad=3.600e-12 as=3.600e-12 pd=1.320e-05 ps=1.320e-05
XM20 o20 W VSS VSS sg13_hv_nmos w=2.25u l=1u ng=1 ad=1.350e-12 as=1.350e-12 pd=5.700e-06 ps=5.700e-06
* high-swing cascode
XM20C OUTN VNCO o20 VSS sg13_hv_nmos w=4.5u l=1u ng=1 ad=2.700e-12 as=2.700e-12 pd=1.020e-05 ps=1.020e-05
.ends coa
