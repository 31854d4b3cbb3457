* comparator: 3.3 V StrongARM latch with a NOR SR latch; Q = 1 when V(INP) > V(INN), decided on CLK rising
* Sizes from sizing/comparator.py; structure and junction estimates: design note, Comparator.
.subckt comparator VDD VSS INP INN CLK Q QB
* tail switch: the pair's W/L (about 1.1x), so that S falls within the CLK edge. Two fingers
* of 1 um: drawn on the layout's axis, S in the middle (0.38 um between the gates), VSS at both ends
XMT  S   CLK VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
* input pair, one instance each: W*L = 4 um2 for 5 mV sigma of dVT (AVT 7 mV um)
XM1  DP  INP S   VSS sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2  DN  INN S   VSS sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* kickback neutralisers: NMOS gate capacitors (S = D = CLKD) whose channel empties as CLKD
* rises, giving back the charge that the pair's forming channel takes from INP/INN.
* 0.8 of the pair's area (the pair ends in triode, 2/3 of its charge forms in saturation)
XD1  CLKD INP CLKD VSS sg13_hv_nmos w=3.2u l=1u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
XD2  CLKD INN CLKD VSS sg13_hv_nmos w=3.2u l=1u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u
* CLKD: CLK delayed by two inverters so the neutralisers act while S and DP/DN fall (about
* 0.3 to 1 ns after CLK crosses VTn), not on CLK's first volt. The first has a low trip
* point (strong NMOS), the second a weak PMOS so that CLKD ramps over about 0.5 ns.
XC1P CLKB CLK  VDD VDD sg13_hv_pmos w=0.5u l=0.4u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XC1N CLKB CLK  VSS VSS sg13_hv_nmos w=3u   l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XC2P CLKD CLKB VDD VDD sg13_hv_pmos w=0.7u l=0.4u  ng=1 ad=0.24p as=0.24p pd=2.08u ps=2.08u
XC2N CLKD CLKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* cross-coupled NMOS: L above minimum for matching; half the pair's width (regeneration gm)
XM3  OP  ON  DP  VSS sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM4  ON  OP  DN  VSS sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* cross-coupled PMOS: restore the winning output to VDD
XM5  OP  ON  VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM6  ON  OP  VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* reset switches: charge OP, ON, DP, DN to VDD within the 97 ns low phase (no memory)
XR1  OP  CLK VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR2  ON  CLK VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR3  DP  CLK VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR4  DN  CLK VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output inverters: OP and ON see the same load whatever the SR latch holds (a NAND latch
* on OP/ON loads them by its state and gave hysteresis: doc/design-failures.md)
XI1P SP  OP  VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XI1N SP  OP  VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XI2P RN  ON  VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XI2N RN  ON  VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* NOR SR latch: Q = NOR(RN, QB), QB = NOR(SP, Q). Its outputs are both low for a gate
* delay in a transition: the DAC's active-low PMOS steering pair is then make-before-break.
* Series PMOS twice the NMOS-to-PMOS mobility ratio wide: Q and QB drive 20 fF + a shifter.
XNA1 NA  RN  VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNA2 Q   QB  NA  VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNA3 Q   RN  VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNA4 Q   QB  VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNB1 NB  SP  VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNB2 QB  Q   NB  VDD sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNB3 QB  SP  VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNB4 QB  Q   VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends comparator
