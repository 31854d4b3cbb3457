model_sndr.noise: input-referred current noise spectrum for the real-number model
* The set-up of benches/noise.sp (an estimate from .noise: ngspice has no periodic noise
* analysis): the loop filter at 4 uA with the DAC held on (D = 1), DC held by the bench
* servo (benches/held_channel.inc), output N2, input the photodiode source Ipd. Besides
* the total over 100 Hz to 20 kHz it writes the input-referred density, 50 points a
* decade (as noise.sp), to noise_spectrum.dat for the white-plus-flicker fit (model/blocks.py),
* and VRET - X2 at the operating point (RD2's current in the model).
* Run by model/blocks.py after $SIGNOFF_HEADER and $SIGNOFF_NETLIST; ROOT below is
* replaced with the project's root. Fails (no figure) unless N1 and N2 sit within 0.1 V
* of VCM (DR-4).
.include ROOT/analog/modulator.sp
.param iin = 4u
.param dhold = 1
.include ROOT/benches/held_channel.inc
.control
set num_threads=1
op
let dn1 = abs(v(n1) - v(vcm))
let dn2 = abs(v(n2) - v(vcm))
if dn1 > 0.1
  echo "model_sndr.noise: N1 is more than 0.1 V from VCM: no figure"
  quit 1
end
if dn2 > 0.1
  echo "model_sndr.noise: N2 is more than 0.1 V from VCM: no figure"
  quit 1
end
* VRET - X2 at this operating point: RD2 (47 kohm, X2 to VRET) carries (VRET - X2) / RD2 into X2
let vret_x2_mv = (v(xlf.vret) - v(x2)) * 1e3
echo "vret_x2_mv = $&vret_x2_mv"
noise v(n2) Ipd dec 50 100 20k
setplot noise2
* without `set sqrnoise`, inoise_total is the rms (A)
let noise_rms_na = inoise_total * 1e9
echo "noise_rms_na = $&noise_rms_na"
setplot noise1
wrdata noise_spectrum.dat inoise_spectrum
quit 0
.endc
.end
