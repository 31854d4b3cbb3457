dac_noise: output current noise of IDAC1 and its reference leg, DAC held on
* The DAC's own reference leg (IREF 8 uA ideal, 1 Gohm shunt) and the real bias cell; D = 1 from
* DC levels (IDAC1 -> OUT1). OUT1 goes into a source at VCM(corner) through a
* 0 V probe; a noiseless CCVS (1 V/A) turns the probe current into v(nout), so
* onoise is the output current noise in A/rtHz. Integrated 100 Hz .. 20 kHz.
* Bias lines carry the estimated gate load of two COAs.
* Prints: in_rms_na (total), rs1_therm_na (the DAC's rppd, thermal: proves rppd
* is noisy in .noise), ms1_flicker_na, so1_na (the on switch, must be >= 0),
* idac1_ua (the operating point that was linearised).

.options reltol=1e-4

VDD vdd 0 {vdd}
IREF iref 0 8u
RIREF iref 0 1G

XB vdd 0 vbn vbnc vbp vbpc vcm vret bias
XD vdd 0 iref out1 out2 dump1 dump2 d db vbn vbnc vbp vbpc dac

* consumers not instantiated (as in dac_char)
XCL1 vbn 0 cparasitic c=0.5p
XCL2 vbnc 0 cparasitic c=0.15p
XCL3 vcm 0 cparasitic c=0.1p
XCL4 vret 0 cparasitic c=0.1p

* DAC held on: D = 1, DB = 0
VDH d 0 {vdd}
VDBH db 0 0

VC1 vc1 0 {vdd/2} ac 1
VC2 vc2 0 {vdd/2}
VO1 out1 vc1 0
VO2 out2 vc2 0
VD1 dump1 vret 0
VD2 dump2 vret 0
H1 nout 0 VO1 1

.control
set num_threads=1
set sqrnoise
op
let idac1_ua = i(VO1) * 1e6
print idac1_ua
noise v(nout) VC1 dec 50 100 20k 1
setplot noise2
let in_rms_na = sqrt(onoise_total) * 1e9
print in_rms_na
* contributions (A^2 integrated), as ngspice names them
let rs1_th = "onoise_total_n.xd.xrs1.nr1_body thermal noise"
let rp0_th = "onoise_total_n.xd.xrp0.nr1_body thermal noise"
let ms1_th = onoise_total_n.xd.xms1.nsg13_hv_pmos_idid
let ms1_fl = onoise_total_n.xd.xms1.nsg13_hv_pmos_flicker
let mp0_fl = onoise_total_n.xd.xmp0.nsg13_hv_pmos_flicker
let so1_th = onoise_total_n.xd.xso1.nsg13_hv_pmos_idid
let so1_fl = onoise_total_n.xd.xso1.nsg13_hv_pmos_flicker
let rs1_therm_na = sqrt(rs1_th) * 1e9
let rp0_therm_na = sqrt(rp0_th) * 1e9
let ms1_therm_na = sqrt(ms1_th) * 1e9
let ms1_flicker_na = sqrt(ms1_fl) * 1e9
let mp0_flicker_na = sqrt(mp0_fl) * 1e9
* signed: a negative switch contribution would show as a negative figure
let so1_sq_na2 = (so1_th + so1_fl) * 1e18
print rs1_therm_na rp0_therm_na ms1_therm_na ms1_flicker_na mp0_flicker_na so1_sq_na2
* the rest of the circuit (not the two legs' R, M, flicker above)
let rest_na = sqrt(abs(onoise_total - rs1_th - rp0_th - ms1_th - ms1_fl - mp0_fl - onoise_total_n.xd.xmp0.nsg13_hv_pmos_idid)) * 1e9
print rest_na
.endc
.end
