* level_shifter: 3.3 V input A to a VDDL (1.2 V) output Y = A (IHP SG13G2, sg13_hv)
*
* Two thick-oxide inverters on VDDL. The first takes the 3.3 V swing on its gates (rated
* for it): at A = 3.3 V its PMOS sees VGS = +2.1 V (off), at A = 0 its NMOS is off, so
* neither state draws static current and VDD is not needed (the port stays for the
* architecture's port list). Both PMOS pull up with only VGS = -VDDL: at slow (VDDL
* 1.08 V, |VTp| about 0.75 V cold) the overdrive is about 0.3 V, so the PMOS are made
* wide (sizing/level_shifter.py). Y drives a standard-cell input (5 fF) and 20 fF of wire.
*
* Junctions, estimated from W with the kit's rule (z1 = 0.34 um): ng = 1,
* as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u).
.subckt level_shifter VDD VDDL VSS A Y
* first inverter: input threshold about 0.6 V, well inside the 0..3.3 V swing of A;
* M1 charges the output gates by VDDL/2 in 0.5 ns at slow, M2 minimum (its VGS reaches VDD)
XM1 AB A  VDDL VDDL sg13_hv_pmos w=2.5u l=0.4u  ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM2 AB A  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output inverter: moves 25 fF by VDDL/2 in 0.5 ns at slow (M4 matched to M3's current)
XM3 Y  AB VDDL VDDL sg13_hv_pmos w=5.5u l=0.4u  ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u
XM4 Y  AB VSS  VSS  sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
.ends level_shifter
