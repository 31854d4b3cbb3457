* dac_measure.inc: the DAC benches' measurements (dac_char, dac_isi), included in their .control
* after their own DC checks: OUT1 on VO1, OUT2 on VO2, DUMP1 on VD1, DUMP2 on VD2, the DAC's supply
* on VDDD, the reference leg's current on VIR, OUT1's level offset by VOF1, D and DB from
* dac_drive.inc. Prints the currents' DC figures and errors, the make-before-break overlap, the
* switch currents' sum, the inter-symbol error over the pulses and the supply figures.
let idac1_ua = i(VO1) * 1e6
let idac2_ua = i(VD2) * 1e6
let isink_ua = -i(VO2) * 1e6
let idac1_err_pct = (i(VO1) / 8e-6 - 1) * 100
let idac2_err_pct = (i(VD2) / 4e-6 - 1) * 100
let isink_err_pct = (-i(VO2) / 2e-6 - 1) * 100
print idac1_ua idac2_ua isink_ua idac1_err_pct idac2_err_pct isink_err_pct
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
