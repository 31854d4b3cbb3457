coa_loop: phase margin of both integrators in unity current-gain feedback (Tian's double injection)
* The loop of each integrator is broken at its COA's OUTN pin (between the pin and N1 or N2) by a 0 V
* series source (voltage injection) and a shunt current source into the load side (current injection);
* T = (Tv*Ti - 1)/(Tv + Ti + 2) (Middlebrook's combination of the two, as in Tian et al.), with
* Tv = -v(pin)/v(load) and Ti = -i(pin->load)/(i(pin->load) + i(inj)). pm_deg is the worse of the two
* integrators' phase margins (180 + arg T where |T| = 1).
* Real X sources and loads:
*  - X1: Rs 47 kohm rppd to IN, 20 pF + 1 Gohm to VSS; the DAC's OUT1; C1 = 10 pF cap_cmim to N1;
*    R2 = 88 kohm rppd N1 -> X2.
*  - X2: R2 from N1, the DAC's OUT2; C2 = 2 pF cap_cmim to N2; N2 drives the comparator's INN
*    (Xcmp VDD VSS VCM N2 CLK Q QB comparator, CLK held low).
*  - The DAC is held static with D = 0 (OUT1 dumped, +2 uA into X2); its DUMP pins and both OUTP
*    go to VRET. VBN, VBNC, VBP, VBPC, VCM (= Y) and VRET come from the bias cell fed by the
*    bench's 8 uA reference (1 Gohm in parallel). Supplies through 1 ohm.
*  - DC points held by noiseless bench servos below 1 Hz; the run fails (no figure) unless N1 and N2
*    sit within 0.1 V of VCM.
.include $ROOT/benches/coa_loop.inc
* no DC load on OUTN (coa_loop_load.py runs this deck at its loads)
.param iload = 0
.control
set num_threads=1
op
let dn1 = v(n1) - v(vcm)
let dn2 = v(n2) - v(vcm)
let vn1 = v(n1)
let vn2 = v(n2)
let vx1 = v(x1)
let vx2 = v(x2)
echo "op_n1_v = $&vn1"
echo "op_n2_v = $&vn2"
echo "op_x1_v = $&vx1"
echo "op_x2_v = $&vx2"
if abs(dn1) > 0.1
  echo "coa_loop: N1 is $&dn1 V from VCM: no figure"
  quit 1
end
if abs(dn2) > 0.1
  echo "coa_loop: N2 is $&dn2 V from VCM: no figure"
  quit 1
end
* integrator 1: voltage injection, then current injection
alter VI1 acmag = 1
ac dec 40 10k 1g
let v1a = v(on1)
let v1b = v(n1)
let i1v = i(vi1)
alter VI1 acmag = 0
alter II1 acmag = 1
ac dec 40 10k 1g
let i1i = i(vi1)
alter II1 acmag = 0
* integrator 2
alter VI2 acmag = 1
ac dec 40 10k 1g
let v2a = v(on2)
let v2b = v(n2)
alter VI2 acmag = 0
alter II2 acmag = 1
ac dec 40 10k 1g
let i2i = i(vi2)
alter II2 acmag = 0
* i(vi) flows from on (+) through the source to n (-) inside the source: current pin->load = i(vi)
let tv1 = -ac1.v1a/ac1.v1b
let ti1 = -ac2.i1i/(ac2.i1i + 1)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -ac3.v2a/ac3.v2b
let ti2 = -ac4.i2i/(ac4.i2i + 1)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
settype decibel t1db t2db
meas ac fc1 when t1db=0 fall=last
meas ac fc2 when t2db=0 fall=last
meas ac ph1 find t1ph at=fc1
meas ac ph2 find t2ph at=fc2
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let fc1m = fc1/1e6
let fc2m = fc2/1e6
echo "fc1_mhz = $&fc1m"
echo "pm1_deg = $&pm1"
echo "fc2_mhz = $&fc2m"
echo "pm2_deg = $&pm2"
let pm = pm1
if pm2 < pm1
  let pm = pm2
end
echo "pm_deg = $&pm"
.endc
.end
