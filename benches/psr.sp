PPG channel: supply rejection, input-referred current per volt of VDD ripple at 1, 10 and 20 kHz
* The loop filter held at 4 uA with the DAC on and the bench servo (benches/held_channel.inc).
* Two AC runs: VDD ripple alone, then the photodiode current alone; the ratio of their N2
* responses is the input current that the ripple stands for (uA per volt).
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
  echo "psr: N1 is more than 0.1 V from VCM: no figure"
  quit 1
end
if dn2 > 0.1
  echo "psr: N2 is more than 0.1 V from VCM: no figure"
  quit 1
end
alter @Ipd[acmag] = 0
alter @Vdd[acmag] = 1
ac lin 39 1k 20k
let hs = v(n2)
alter @Ipd[acmag] = 1
alter @Vdd[acmag] = 0
ac lin 39 1k 20k
let hi = v(n2)
let r = abs(ac1.hs) / abs(ac2.hi) * 1e6
let psr_1k_ua_v = r[0]
let psr_10k_ua_v = r[18]
let psr_20k_ua_v = r[38]
* the worst over the band, 1 to 20 kHz in 0.5 kHz steps
let psr_ua_v = vecmax(r)
echo "psr_1k_ua_v = $&psr_1k_ua_v"
echo "psr_10k_ua_v = $&psr_10k_ua_v"
echo "psr_20k_ua_v = $&psr_20k_ua_v"
echo "psr_ua_v = $&psr_ua_v"
.endc
.end
