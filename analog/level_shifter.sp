* level_shifter: 3.3 V input A to a VDDL (1.2 V) output Y = A, two sg13_hv inverters on VDDL
* No static current; design note, Comparator and level shifters.
.subckt level_shifter VDD VDDL VSS A Y
* first inverter: input threshold about 0.6 V, well inside the 0..3.3 V swing of A;
* M1 charges the output gates by VDDL/2 in 0.5 ns at slow, M2 minimum (its VGS reaches VDD)
XM1 AB A  VDDL VDDL sg13_hv_pmos w=2.5u l=0.4u  ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM2 AB A  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output inverter: moves 25 fF by VDDL/2 in 0.5 ns at slow (M4 matched to M3's current)
XM3 Y  AB VDDL VDDL sg13_hv_pmos w=5.5u l=0.4u  ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u
XM4 Y  AB VSS  VSS  sg13_hv_nmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
.ends level_shifter
