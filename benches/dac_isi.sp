dac_isi: the DAC alone: its inter-symbol error, currents and make-before-break overlap
* The pattern and the measurements are dac_char's (benches/dac_drive.inc, benches/dac_measure.inc);
* here the DAC is the only cell, so that the row isi of signoff/dac.toml judges the drawn DAC
* alone (dac_char holds the bias cell, which is not drawn). The bias cell's outputs are made by the bench:
*   VBN, VBNC: an NMOS unit diode (w=16u l=4u, 8 uA) and a long cascode-gate diode at 2 uA, as
*     coa_ac makes them (VBN's unit density is the bias cell's: 0.5 uA/um at l = 4 um)
*   VCM: 8 uA into the bias cell's 802 um rppd (about 206 kohm, following the corner) with 5 pF
*   X (OUT1, OUT2): VCM - 0.165 V, the COAs' X level at typical (X sits 0.15 to 0.21 V below
*     VCM over the corners; dac_char follows it with the bias cell's replica)
*   VRET (the dumps): X's level through the follower's output resistance and hold-up cap
.options method=gear reltol=1e-4
.csparam vhalf = {vdd/2}

VDD vdd 0 {vdd}
* DAC supply through its own probe; the reference leg's current leaves by the IREF pin (VIR)
VDDD vdd vddd 0
IREF irefs 0 8u
RIREF irefs 0 1G
VIR iref irefs 0

XD vddd 0 iref out1 out2 dump1 dump2 d db vbn vbnc vbp vbpc dac

* VBN, VBNC from the bench, with the loads of the lines in the channel (two COAs' units and cascodes)
IBN vdd vbn 8u
XMBN vbn vbn 0 0 sg13_hv_nmos w=16u l=4u ng=4 ad=2.4e-12 as=3.6e-12 pd=17.2e-6 ps=25.8e-6
IBNC vdd vbnc 2u
XMBNC vbnc vbnc 0 0 sg13_hv_nmos w=1u l=7u ng=1 ad=0.6e-12 as=0.6e-12 pd=3.2e-6 ps=3.2e-6
XCL1 vbn 0 cparasitic c=0.5p
XCL2 vbnc 0 cparasitic c=0.15p
* the bias cell's three copies on VBP and VBPC, as analog/bias.sp draws them (degenerated unit
* copies k = 1, 2 and 7.5: VCM's source, the NMOS reference's 16 uA, VRET's 60 uA pull-up), their
* drains on bench levels near their own; VBP and VBPC carry their gates (about 3 pF in all), which
* hold VBP against the kicks of D's edges as in the channel; and the wire to them (30 fF each)
XRPV vdd spv 0 rppd w=1u l=388.9u b=0
XMPV dpv vbp spv spv sg13_hv_pmos w=16u l=4u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
XMPVC vcmx vbpc dpv dpv sg13_hv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
VCMX vcmx 0 {vdd/2}
XRP1 vdd sp1 0 rppd w=1u l=194.4u b=0
XMP1 dp1 vbp sp1 sp1 sg13_hv_pmos w=32u l=4u ng=8 ad=6.08p as=7.28p pd=35u ps=43.6u
XMPC1 vbncx vbpc dp1 dp1 sg13_hv_pmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35u ps=43.6u
VBNCX vbncx 0 1.1
XRPF vdd spf 0 rppd w=1u l=51.9u b=0
XMPF dpf vbp spf spf sg13_hv_pmos w=120u l=4u ng=30 ad=22.8p as=24.32p pd=131.4u ps=140.2u
XMPFC vretx vbpc dpf dpf sg13_hv_pmos w=120u l=1u ng=30 ad=22.8p as=24.32p pd=131.4u ps=140.2u
VRETX vretx 0 {vdd/2 - 0.165}
XCL5 vbp 0 cparasitic c=30f
XCL6 vbpc 0 cparasitic c=30f

* VCM and the X level
IVCM vdd vcm 8u
XRV vcm 0 0 rppd w=1u l=802.1u b=0
CVCM vcm 0 5p
EX xl 0 vcm 0 1
VXO xl xlev 0.165
EC1 vc1e 0 xlev 0 1
VOF1 vc1 vc1e 0
EC2 vc2 0 xlev 0 1
VO1 out1 vc1 0
VO2 out2 vc2 0
* VRET as the bias cell's follower leaves it: X's level less 6 mV behind the follower's output
* resistance (about 1 kohm, MF at 66 uA) and its 20 pF hold-up cap, so that VRET meets X at the
* dumps' mean 6 uA and rises by about 1 mV per uA the dumps carry (the design note's figures of
* the follower)
ERET vret 0 xlev 0 1
VRT vret vreti 0.006
RRET vreti vrets 1k
CRET vrets 0 20p
VD1 dump1 vrets 0
VD2 dump2 vrets 0

* D and DB: the pattern of the DAC benches, from sg13_hv inverters with 1 ns edges
.include $ROOT/benches/dac_drive.inc

.save i(VO1) i(VO2) i(VD1) i(VD2) i(VDDD) i(VIR) v(d) v(db) v(vrets) v(vcm) v(vc1) v(xlev) v(out1)

.control
set num_threads=1
op
* the dumps (VRET) must sit within 10 mV of OUT1 (the X level); otherwise no figure
let x_vcm_mv = (v(xlev) - v(vcm)) * 1e3
let dump_out1_mv = (v(vrets) - v(out1)) * 1e3
print x_vcm_mv dump_out1_mv
* X below VCM by the level set above (a sign slip once put OUT1 330 mV too high: design failures)
if abs(x_vcm_mv + 165) > 1
  echo "dac_isi: X is not 165 mV below VCM: no figure"
  quit 1
end
if abs(dump_out1_mv) > 10
  echo "dac_isi: the dumps are more than 10 mV from OUT1: no figure"
  quit 1
end
let vret_vcm_mv = (v(vrets) - v(vcm)) * 1e3
print vret_vcm_mv
.include $ROOT/benches/dac_measure.inc
.endc
.end
