PPG channel: input-referred offset before trim (one mismatch sample a run)
* offset = the input that gives ones-density 0.5, minus 4 uA. At that input the loop
* spends half its clocks with the DAC on and half off, and the mean current into X1 is
* the one COA1 takes at balance. With the bench servo holding N1 at VCM (DR-4), the
* servo's current into X1, i(Vsv1), is the shortfall: solve the DC point with the DAC held
* on and held off at 4 uA in, and
*     offset = -(Iservo(D=1) + Iservo(D=0)) / 2 + V(IN) / 1 Gohm.
* This takes in both IDAC1/2 - 4 uA and COA1's input offset current, as the
* specification's offset does. Integrator 2 and the comparator move only the states'
* means, not the input that balances integrator 1.
.include $ROOT/analog/modulator.sp
.param iin = 4u
.param dhold = 1
.include $ROOT/benches/held_channel.inc
.control
set num_threads=1
op
* vectors live in their own plot: what the second op needs is kept in shell variables
let ok1 = abs(v(n1) - v(vcm)) lt 0.1 and abs(v(n2) - v(vcm)) lt 0.1
let is_on = i(Vsv1)
let vin_on = v(in)
set ok1v = $&ok1
set is_onv = $&is_on
set vin_onv = $&vin_on
let vdd_val = v(vdd)
set vddv = $&vdd_val
echo "op, DAC on: vcm = $&v(vcm) n1 = $&v(n1) n2 = $&v(n2) servo current = $&is_on"
alter Vd dc = 0
alter Vdb dc = $vddv
op
let ok0 = abs(v(n1) - v(vcm)) lt 0.1 and abs(v(n2) - v(vcm)) lt 0.1
let is_off = i(Vsv1)
echo "op, DAC off: vcm = $&v(vcm) n1 = $&v(n1) n2 = $&v(n2) servo current = $&is_off"
let ok = $ok1v and ok0
if ok
  let offset_na = (-($is_onv + is_off) / 2 + ($vin_onv + v(in)) / 2 / 1e9) * 1e9
  let idac1_ua = (is_off - $is_onv) * 1e6
  echo "idac1_ua = $&idac1_ua"
  echo "offset_na = $&offset_na"
else
  echo "offset: N1 or N2 is more than 0.1 V from VCM: no figure"
  quit 1
end
.endc
.end
