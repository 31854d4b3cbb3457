dac_isi: the DAC alone: its inter-symbol error, currents and make-before-break overlap
* The measurements are dac_char's (the same pattern, windows and figures); here the DAC is the only
* cell, so that the row isi of signoff/dac.toml judges the drawn DAC alone (dac_char holds the bias
* cell, which is not drawn). The bias cell's outputs are made by the bench:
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

* D, DB drivers: sg13_hv inverters, inputs with 1 ns edges
VIN din 0 PWL(0.0000n 0 790.6250n 0 791.6250n {vdd} 1181.2500n {vdd} 1182.2500n 0 1767.1875n 0 1768.1875n {vdd} 2157.8125n {vdd} 2158.8125n 0 2353.1250n 0 2354.1250n {vdd} 2548.4375n {vdd} 2549.4375n 0 2743.7500n 0 2744.7500n {vdd} 2939.0625n {vdd} 2940.0625n 0 3329.6875n 0 3330.6875n {vdd} 3990.6250n {vdd} 3991.6250n 0 4185.9375n 0 4186.9375n {vdd} 4967.1875n {vdd} 4968.1875n 0 5357.8125n 0 5358.8125n {vdd} 6139.0625n {vdd} 6140.0625n 0 6725.0000n 0 6726.0000n {vdd} 7506.2500n {vdd} 7507.2500n 0 8482.8125n 0 8483.8125n {vdd} 9264.0625n {vdd} 9265.0625n 0 10826.5625n 0 10827.5625n {vdd})
VINB dinb 0 PWL(0.0000n {vdd} 790.6250n {vdd} 791.6250n 0 1181.2500n 0 1182.2500n {vdd} 1767.1875n {vdd} 1768.1875n 0 2157.8125n 0 2158.8125n {vdd} 2353.1250n {vdd} 2354.1250n 0 2548.4375n 0 2549.4375n {vdd} 2743.7500n {vdd} 2744.7500n 0 2939.0625n 0 2940.0625n {vdd} 3329.6875n {vdd} 3330.6875n 0 3990.6250n 0 3991.6250n {vdd} 4185.9375n {vdd} 4186.9375n 0 4967.1875n 0 4968.1875n {vdd} 5357.8125n {vdd} 5358.8125n 0 6139.0625n 0 6140.0625n {vdd} 6725.0000n {vdd} 6726.0000n 0 7506.2500n 0 7507.2500n {vdd} 8482.8125n {vdd} 8483.8125n 0 9264.0625n 0 9265.0625n {vdd} 10826.5625n {vdd} 10827.5625n 0)
XIN1 d din 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIP1 d din vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XIN2 db dinb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIP2 db dinb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* wire from the latch (~50 um)
XCD d 0 cparasitic c=5f
XCDB db 0 cparasitic c=5f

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
let idac1_ua = i(VO1) * 1e6
let idac2_ua = i(VD2) * 1e6
let isink_ua = -i(VO2) * 1e6
let idac1_err_pct = (i(VO1) / 8e-6 - 1) * 100
let idac2_err_pct = (i(VD2) / 4e-6 - 1) * 100
let isink_err_pct = (-i(VO2) / 2e-6 - 1) * 100
let vret_vcm_mv = (v(vrets) - v(vcm)) * 1e3
print idac1_ua idac2_ua isink_ua idac1_err_pct idac2_err_pct isink_err_pct vret_vcm_mv
* keep the DC values as shell variables (vectors stay in their plot)
let idc1 = i(VO1)
let idc2 = i(VD2)
let isk = -i(VO2)
set idc1v = $&idc1
set idc2v = $&idc2
set iskv = $&isk
* the reference leg's current (out of the IREF pin, into the bench's 8 uA sink)
let irf = i(VIR)
set irefv = $&irf
alter VOF1 dc = 0.05
op
let idac1_p50_ua = i(VO1) * 1e6
print idac1_p50_ua
alter VOF1 dc = -0.05
op
let idac1_m50_ua = i(VO1) * 1e6
print idac1_m50_ua
alter VOF1 dc = 0

tran 0.02n 11803n 0 0.05n
let io = i(VO1)
let idm = i(VD1)
let isum = (io + idm) / $idc1v
let bothon = (io gt 0.1 * $idc1v) and (idm gt 0.1 * $idc1v)
* overlap: time both switches carry > 10% of IDAC1, each transition
meas tran ov_f1 integ bothon from=780n to=900n
meas tran ov_r1 integ bothon from=1170n to=1290n
meas tran ov_f2 integ bothon from=1756n to=1876n
meas tran ov_r2 integ bothon from=2147n to=2267n
let ovmin = ov_f1
let ovmax = ov_f1
foreach ov ov_r1 ov_f2 ov_r2
  if $ov < ovmin
    let ovmin = $ov
  end
  if $ov > ovmax
    let ovmax = $ov
  end
end
let overlap_ns = ovmin * 1e9
let overlap_max_ns = ovmax * 1e9
print overlap_ns overlap_max_ns
* sum of both switch currents over all transitions
meas tran sum_min min isum from=700n to=3500n
let min_sum_frac = sum_min
print min_sum_frac
* ISI: charge into OUT1 across one rise and one fall minus the ideal NRZ pulse
* IDAC1 x n T; D's own width error (3T pulse of the pattern) is printed beside it
meas tran tr1 when v(d)=$&vhalf rise=1
meas tran tf1 when v(d)=$&vhalf fall=2
let d_width_err_ns = (tf1 - tr1 - 3 * 195.3125e-9) * 1e9
print d_width_err_ns
* pulse train after the pattern: D on for n = 1, 2, 3, 5, 8 clocks, each after 4 clocks off;
* each window runs from T/2 before the rise to T/2 before the next rise, so it holds the
* pulse's own rise, fall and settling tail (about 1 nA, ringing over some 800 ns)
let isi_fc = 0
meas tran qp1 integ io from=3892.9688n to=4869.5312n
let isi_n1_fc = (qp1 - $idc1v * 1 * 195.3125e-9) * 1e15
if abs(isi_n1_fc) > abs(isi_fc)
  let isi_fc = isi_n1_fc
end
meas tran qp2 integ io from=4869.5312n to=6041.4062n
let isi_n2_fc = (qp2 - $idc1v * 2 * 195.3125e-9) * 1e15
if abs(isi_n2_fc) > abs(isi_fc)
  let isi_fc = isi_n2_fc
end
meas tran qp3 integ io from=6041.4062n to=7408.5938n
let isi_n3_fc = (qp3 - $idc1v * 3 * 195.3125e-9) * 1e15
if abs(isi_n3_fc) > abs(isi_fc)
  let isi_fc = isi_n3_fc
end
meas tran qp5 integ io from=7408.5938n to=9166.4062n
let isi_n5_fc = (qp5 - $idc1v * 5 * 195.3125e-9) * 1e15
if abs(isi_n5_fc) > abs(isi_fc)
  let isi_fc = isi_n5_fc
end
meas tran qp8 integ io from=9166.4062n to=11510.1562n
let isi_n8_fc = (qp8 - $idc1v * 8 * 195.3125e-9) * 1e15
if abs(isi_n8_fc) > abs(isi_fc)
  let isi_fc = isi_n8_fc
end
print isi_n1_fc isi_n2_fc isi_n3_fc isi_n5_fc isi_n8_fc
print isi_fc
* supply: average over four clocks that toggle every clock (2157.8n .. 2939.1n). idd_ua: the
* DAC's VDD current (reference leg, IDAC1, IDAC2, drivers); drv_ua: the drivers alone (IDAC1,
* IDAC2 and the reference leg taken off); dac_supply_ua: all the DAC takes, with the 2 uA sink
* (the budget, reference leg included: IREF + IDAC1 + 1.5 IDAC2 + 2 uA);
* dac_steer_ua: the same without the reference leg (the figure before the leg moved in)
meas tran idd avg i(VDDD) from=2157.8125n to=2939.0625n
let idd_ua = idd * 1e6
let iref_leg_ua = $irefv * 1e6
let drv_ua = (idd - $idc1v - $idc2v - $irefv) * 1e6
let dac_supply_ua = (idd + $iskv) * 1e6
let dac_steer_ua = (idd + $iskv - $irefv) * 1e6
print idd_ua iref_leg_ua drv_ua dac_supply_ua dac_steer_ua
.endc
.end
