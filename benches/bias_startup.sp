bias_startup: bias lines, VCM and VRET after a 0 -> VDD supply ramp (DR-3); VRET ripple
* VDD ramps 0 -> vdd in 10 us (through 1 ohm). IREF sinks 8 uA (1 Gohm shunt)
* from t = 0, before the supply is there: the harsher case for start-up.
* The DAC is instantiated (D = 1 held, OUT1/OUT2 into VDD/2, dumps into VRET): its
* reference leg takes IREF and makes VBP, VBPC for the bias cell;
* the two COAs are estimated as cparasitic on VBN, VBNC, VCM and VRET.
* Settling: time from t = 0 after which each line stays within
* min(1% of its final value, 10 mV) of its value at 39 us; settle_us is the worst
* (limit: 15 us = ramp + 5 us).
* At 40 us a 12 uA square-wave load (5.12 MHz, 1 ns edges) is added into VRET
* (the DAC dumps switching each clock): vret_ripple_mv is its peak-to-peak over
* the last 2 us, vret_vcm_sq_mv the mean offset from VCM while it runs.
* Last, an operating point at full vdd gives the bias cell's supply currents (the DAC,
* with the reference leg, is on VDD apart; VIR reads the leg's current at the IREF pin).

.options method=gear reltol=1e-4

* supply: ramp plus a DC step (0 in the transient; set to vdd for the last op)
VRAMP vr 0 PWL(0 0 10u {vdd})
VSTEP vr2 vr 0
RSUP vr2 vdd 1
VSB vdd vddb 0
IREF irefs 0 8u
RIREF irefs 0 1G
VIR iref irefs 0

XB vddb 0 vbn vbnc vbp vbpc vcm vret bias
XD vdd 0 iref out1 out2 dump1 dump2 vdd 0 vbn vbnc vbp vbpc dac

* virtual grounds follow VDD/2 (the COAs' X nodes track VCM)
EV1 vc1 0 vdd 0 0.5
VO1 out1 vc1 0
VO2 out2 vc1 0
VD1 dump1 vret 0
VD2 dump2 vret 0

* consumers not instantiated: two COAs (see dac_char)
XCL1 vbn 0 cparasitic c=0.5p
XCL2 vbnc 0 cparasitic c=0.15p
XCL3 vcm 0 cparasitic c=0.1p
XCL4 vret 0 cparasitic c=0.1p

* 12 uA square wave into VRET from 40 us
ISQ vdd vret PULSE(0 12u 40u 1n 1n 96.65625n 195.3125n)

.save v(vbn) v(vbnc) v(vbp) v(vbpc) v(vcm) v(vret) v(vdd) i(VSB) v(iref) i(VIR)

.control
set num_threads=1
tran 2n 45u 0 5n
* final values (supply settled, before the square wave)
meas tran vbn_f find v(vbn) at=39u
meas tran vbnc_f find v(vbnc) at=39u
meas tran vbp_f find v(vbp) at=39u
meas tran vbpc_f find v(vbpc) at=39u
meas tran vcm_f find v(vcm) at=39u
meas tran vret_f find v(vret) at=39u
meas tran iref_min min v(iref) from=0 to=45u
let tol_vbn = 0.01 * abs(vbn_f)
if tol_vbn > 0.01
  let tol_vbn = 0.01
end
let e_vbn = abs(v(vbn) - vbn_f) - tol_vbn
meas tran ts_vbn when e_vbn=0 cross=last from=0 to=39u
let vbn_settle_us = ts_vbn * 1e6
let tol_vbnc = 0.01 * abs(vbnc_f)
if tol_vbnc > 0.01
  let tol_vbnc = 0.01
end
let e_vbnc = abs(v(vbnc) - vbnc_f) - tol_vbnc
meas tran ts_vbnc when e_vbnc=0 cross=last from=0 to=39u
let vbnc_settle_us = ts_vbnc * 1e6
let tol_vbp = 0.01 * abs(vbp_f)
if tol_vbp > 0.01
  let tol_vbp = 0.01
end
let e_vbp = abs(v(vbp) - vbp_f) - tol_vbp
meas tran ts_vbp when e_vbp=0 cross=last from=0 to=39u
let vbp_settle_us = ts_vbp * 1e6
let tol_vbpc = 0.01 * abs(vbpc_f)
if tol_vbpc > 0.01
  let tol_vbpc = 0.01
end
let e_vbpc = abs(v(vbpc) - vbpc_f) - tol_vbpc
meas tran ts_vbpc when e_vbpc=0 cross=last from=0 to=39u
let vbpc_settle_us = ts_vbpc * 1e6
let tol_vcm = 0.01 * abs(vcm_f)
if tol_vcm > 0.01
  let tol_vcm = 0.01
end
let e_vcm = abs(v(vcm) - vcm_f) - tol_vcm
meas tran ts_vcm when e_vcm=0 cross=last from=0 to=39u
let vcm_settle_us = ts_vcm * 1e6
let tol_vret = 0.01 * abs(vret_f)
if tol_vret > 0.01
  let tol_vret = 0.01
end
let e_vret = abs(v(vret) - vret_f) - tol_vret
meas tran ts_vret when e_vret=0 cross=last from=0 to=39u
let vret_settle_us = ts_vret * 1e6
print vbn_settle_us vbnc_settle_us vbp_settle_us vbpc_settle_us vcm_settle_us vret_settle_us
let settle_us = vbn_settle_us
if vbnc_settle_us > settle_us
  let settle_us = vbnc_settle_us
end
if vbp_settle_us > settle_us
  let settle_us = vbp_settle_us
end
if vbpc_settle_us > settle_us
  let settle_us = vbpc_settle_us
end
if vcm_settle_us > settle_us
  let settle_us = vcm_settle_us
end
if vret_settle_us > settle_us
  let settle_us = vret_settle_us
end
print settle_us
let vret_vcm_mv = (vret_f - vcm_f) * 1e3
print vret_vcm_mv
* ripple under the 12 uA square wave
meas tran vr_max max v(vret) from=43u to=45u
meas tran vr_min min v(vret) from=43u to=45u
meas tran vr_avg avg v(vret) from=43u to=45u
meas tran vc_avg avg v(vcm) from=43u to=45u
let vret_ripple_mv = (vr_max - vr_min) * 1e3
let vret_vcm_sq_mv = (vr_avg - vc_avg) * 1e3
print vret_ripple_mv vret_vcm_sq_mv
* supply currents at full vdd, square wave off
let vdd_v = vcm_f * 2
set vddv = $&vdd_v
alter VSTEP dc = $vddv
alter ISQ dc = 0
op
let bias_idd_ua = i(VSB) * 1e6
let vret_follower_ua = @n.xb.xmpfc.nsg13_hv_pmos[ids] * 1e6
* VCM's current: the unit copy MPV through its cascode into RV
let vcm_src_ua = @n.xb.xmpvc.nsg13_hv_pmos[ids] * 1e6
print bias_idd_ua vret_follower_ua vcm_src_ua
let bias_core_ua = bias_idd_ua - vret_follower_ua - vcm_src_ua
print bias_core_ua
* the reference leg (now in the DAC) and the bias cell with it: the bias_idd_ua of the cell
* before the leg moved, which the architecture's 45 uA counted
let iref_leg_ua = i(VIR) * 1e6
let bias_with_ref_ua = bias_idd_ua + iref_leg_ua
print iref_leg_ua bias_with_ref_ua
.endc
.end
