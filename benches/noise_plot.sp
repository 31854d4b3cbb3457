noise_plot: PPG channel's input-referred current noise density, 100 Hz to 20 kHz, DAC held on
* benches/noise.sp's set-up as it stands, its spectrum written by wrdata to noise.dat (columns:
* frequency, input-referred density in A/sqrt(Hz)) for measure/plots.py (make
* input-noise-plot); it prints in_rms_na beside the data.
* An estimate from .noise (ngspice has no periodic noise analysis, and its devices are
* silent in transient): the loop filter at 4 uA with the DAC held on (D = 1), DC held by
* the bench servo (benches/held_channel.inc). Output N2, input the photodiode source
* Ipd: the noise of integrator 2 and beyond is referred through integrator 1, as the
* loop does. Fails (no figure) unless N1 and N2 sit within 0.1 V of VCM (DR-4).
.include $ROOT/analog/modulator.sp
.param iin = 4u
.param dhold = 1
.include $ROOT/benches/held_channel.inc
.control
set num_threads=1
op
let dn1 = abs(v(n1) - v(vcm))
let dn2 = abs(v(n2) - v(vcm))
if dn1 > 0.1
  echo "noise_plot: N1 is more than 0.1 V from VCM: no figure"
  quit 1
end
if dn2 > 0.1
  echo "noise_plot: N2 is more than 0.1 V from VCM: no figure"
  quit 1
end
noise v(n2) Ipd dec 50 100 20k
setplot noise2
* without `set sqrnoise`, ngspice's inoise_total is already the rms (A), not A^2
let in_rms_na = inoise_total * 1e9
echo "in_rms_na = $&in_rms_na"
setplot noise1
let in_100 = inoise_spectrum[0]
echo "in_density_100hz_pa = $&in_100"
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
