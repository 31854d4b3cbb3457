dac_char: DAC currents (DC, DR-5), switch currents, make-before-break (DR-11), inter-symbol error
* OUT1, OUT2 held at the loop's virtual-ground level (the bias cell's X-stage replica), dumps on VRET.
* D's pattern and the measurements: benches/dac_drive.inc and benches/dac_measure.inc (dac_isi has them too).
.options method=gear reltol=1e-4
.csparam vhalf = {vdd/2}

VDD vdd 0 {vdd}
* DAC supply through its own probe (supply current figures): it carries the reference leg too,
* whose current leaves by the IREF pin and is read there by VIR
VDDD vdd vddd 0
IREF irefs 0 8u
RIREF irefs 0 1G
VIR iref irefs 0

XB vdd 0 vbn vbnc vbp vbpc vcm vret bias
XD vddd 0 iref out1 out2 dump1 dump2 d db vbn vbnc vbp vbpc dac

* the loads that are not instantiated: two COAs on VBN/VBNC (up to 20 NMOS units of w=2u l=4u
* each, about 13 fF per unit gate; cascodes about 0.15 pF), VCM (COA Y inputs, comparator INP),
* VRET (two OUTP returns)
XCL1 vbn 0 cparasitic c=0.5p
XCL2 vbnc 0 cparasitic c=0.15p
XCL3 vcm 0 cparasitic c=0.1p
XCL4 vret 0 cparasitic c=0.05p

* OUT1 and OUT2 held at XREP, the bias cell's replica of the COAs' X stage (X at zero current:
* where the loop's virtual grounds sit at this corner, within a few mV; the noise bench prints
* the channel's X1 beside VRET), by bench sources (VOF1 steps OUT1 by +-50 mV)
EC1 vc1e 0 xb.xrep 0 1
VOF1 vc1 vc1e 0
EC2 vc2 0 xb.xrep 0 1
VO1 out1 vc1 0
VO2 out2 vc2 0
VD1 dump1 vret 0
VD2 dump2 vret 0

* D and DB: the pattern of the DAC benches, from sg13_hv inverters with 1 ns edges
.include $ROOT/benches/dac_drive.inc

.save i(VO1) i(VO2) i(VD1) i(VD2) i(VDDD) i(VIR) v(d) v(db) v(vret) v(vcm) v(vc1) v(xb.xrep) v(out1)

.control
set num_threads=1
op
* the dumps (VRET) must sit within 10 mV of OUT1 (the X level); otherwise no figure
let x_vcm_mv = (v(xb.xrep) - v(vcm)) * 1e3
let dump_out1_mv = (v(vret) - v(out1)) * 1e3
print x_vcm_mv dump_out1_mv
if abs(dump_out1_mv) > 10
  echo "dac_char: the dumps are more than 10 mV from OUT1: no figure"
  quit 1
end
let vret_vcm_mv = (v(vret) - v(vcm)) * 1e3
print vret_vcm_mv
.include $ROOT/benches/dac_measure.inc
* VRET ripple under the real dumps
meas tran vret_max max v(vret) from=700n to=3500n
meas tran vret_min min v(vret) from=700n to=3500n
let vret_ripple_dac_mv = (vret_max - vret_min) * 1e3
print vret_ripple_dac_mv
.endc
.end
