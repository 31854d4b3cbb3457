# Crossings of the specification's ranges

The locked corners are typical, slow (ss, 3.135 V, 0 C, resistors and capacitors wcs, logic
1.08 V) and fast (ff, 3.465 V, 70 C, bcs, 1.32 V). The specification holds the design over
process corners, 3.135 to 3.465 V, 1.08 to 1.32 V and 0 to 70 C, so these runs go to the
crossings that the three corners leave out: each block's shortest bench once at each, and one
whole-modulator transient at 4 uA. They gate nothing; no circuit was changed for them.

| crossing | process | VDD | VDDL | temp | rppd, cap_cmim |
|---|---|---|---|---|---|
| (a) slow and cold (the locked slow corner) | ss | 3.135 V | 1.08 V | 0 C | wcs |
| (b) fast and hot at the low supply | ff | 3.135 V | 1.08 V | 70 C | bcs |
| (c) slow transistors hot | ss | 3.135 V | 1.08 V | 70 C | wcs |
| (d1) slow transistors, fast passives | ss | 3.3 V | 1.2 V | 27 C | bcs |
| (d2) fast transistors, slow passives | ff | 3.3 V | 1.2 V | 27 C | wcs |

## Runs

Configuration dev/crossings.toml (corners slow, fast_hot_low, slow_hot, ss_rc_bcs, ff_rc_wcs),
`make crossings`: `signoff sim dev/crossings.toml BENCH --corner ...`, two runs at once,
folders under build/crossings/, 2026-12-24, cells and benches of commit 721bdf3 (the COA with
the current limiters of review R-8; the stamp says analog/ and benches/ were as committed).
The table is `make crossings-table` (measure/crossings.py reading each run's log).

- Extracted COA (layout key, build/gds/coa.gds from `make build/gds/coa.gds`, C-only
  extraction by signoff) in coa_ac, coa_loop, noise, psr and the modulator; the other blocks
  are schematic. coa_op reads device operating points by name and runs with `--schematic`
  (schematic COA). dac_char, comparator_char, level_shifter_char and bias_startup hold no COA.
- The machine ran the sweeps (doc/sweeps.md) and the model's records at the same time (load
  9 to 13 on 8 cores).

## Table

Limits: the specification's (COA gain >= 70 dB and UGF >= 15 MHz at the slow corner only,
phase margin >= 55 deg, noise <= 0.3 nA, |density_err| <= 0.02) and the project's own rows
(|isi| <= 0.78 fC, psr <= 0.1 uA/V). **MISS** marks a figure outside one of them; "aim" one
outside a design aim (a stack's headroom or a device's VDS - Vdsat below 0, wrong comparator
decisions, bias settling beyond 15 us); "(b)" a figure below a slow-only limit at another
crossing, where it does not bind. "stopped [n]" is a run that gave no figure, or whose
figure an ngspice error voided; its reason is listed under the table.

| bench | figure | limit | (a) ss 3.135 V 0 C, RC wcs | (b) ff 3.135 V 70 C, RC bcs | (c) ss 3.135 V 70 C, RC wcs | (d1) ss 3.3 V 27 C, RC bcs | (d2) ff 3.3 V 27 C, RC wcs |
|---|---|---|---|---|---|---|---|
| coa_ac | dc_gain_db (dB) | >= 70 at slow | 103.4 | 84.3 | 98.8 | 101.9 | 80.8 |
| coa_ac | ugf_mhz (MHz) | >= 15 at slow | 16.2 | 15.0 (b) | 13.8 (b) | 17.3 | 14.2 (b) |
| coa_loop | pm1_deg (deg) | >= 55 | 58.8 | stopped [1] | 60.5 | 57.3 | 63.2 |
| coa_loop | pm2_deg (deg) | >= 55 | 59.4 | stopped [1] | 61.4 | 58.4 | 63.6 |
| coa_loop | pm_deg (deg) | >= 55 | 58.8 | stopped [1] | 60.5 | 57.3 | 63.2 |
| coa_op | hr_tl (V) | >= 0 (0.3 V kept) | 0.878 | 1.19 | 0.919 | 1.05 | 1.33 |
| coa_op | least:hr_* (V) | >= 0 | 0.281 (hr_outn_up) | 0.126 (hr_zn) | 0.19 (hr_outn_up) | 0.347 (hr_x_dn) | 0.0792 (hr_zn) |
| coa_op | least:*_sat (V) | >= 0 | 0.0368 (m13_sat) | 0.0375 (mzn2c_sat) | 0.0391 (m13_sat) | 0.0337 (m13_sat) | **-0.0364 (mzp2_sat) aim** |
| noise | in_rms_na (nA) | <= 0.3 | 0.205 | 0.258 | 0.228 | 0.236 | 0.212 |
| dac_char | idac1_ua (uA) | - | 8.0001 | 8.0013 | 7.9985 | 8.0013 | 8.0012 |
| dac_char | isi_fc (fC) | within +-0.78 | -0.41 | -0.129 | 0.195 | 0.091 | **-1.21 MISS** |
| dac_char | overlap_ns (ns) | - | 4.14 | 3.66 | 5.34 | 2.76 | 4.39 |
| comparator_char | offset_mv (mV) | - | -0.161 | 0.229 | -0.181 | -0.0244 | 0.532 |
| comparator_char | delay_ns (ns) | - | 1.25 | 1.18 | 1.5 | 1.31 | 1.02 |
| comparator_char | errors | 0 | 0 | 0 | 0 | 0 | 0 |
| level_shifter_char | tpd_rise_ns (ns) | - | 0.681 | 0.38 | 0.649 | 0.492 | 0.285 |
| level_shifter_char | tpd_fall_ns (ns) | - | 1.66 | 1.13 | 1.66 | 1.28 | 0.946 |
| level_shifter_char | iavg_ua (uA) | - | 0.246 | 0.259 | 0.25 | 0.278 | 0.287 |
| level_shifter_char | ileak_hi_pa (pA) | - | 0.00289 | 9.68 | 0.309 | 0.0153 | 2.69 |
| level_shifter_char | ileak_lo_pa (pA) | - | 0.00755 | 31.5 | 2.08 | 0.0724 | 1.73 |
| bias_startup | settle_us (us) | <= 15 | 12.3 | 9.98 | 12.6 | 9.98 | 11.9 |
| bias_startup | vret_ripple_mv (mV) | - | 27.7 | 33.7 | 27.3 | 34.1 | 27.6 |
| bias_startup | vret_vcm_sq_mv (mV) | - | -159.1 | -138.4 | -202.1 | -118.3 | -158.9 |
| bias_startup | bias_idd_ua (uA) | - | 65.0 | 65.6 | 65.0 | 64.7 | 66.1 |
| psr | psr_ua_v (uA/V) | <= 0.1 | 0.0484 | 0.0418 | 0.0752 | 0.041 | 0.046 |
| modulator | density | - | stopped [2] | 0.5000 | 0.5000 | 0.5039 | 0.5000 |
| modulator | density_err | within +-0.02 | stopped [2] | +0.0000 | +0.0000 | +0.0039 | +0.0000 |

[1] coa_loop: N1 is 1.45796 V from VCM: no figure

[2] modulator: no figure printed

## What the table shows

- **DAC inter-symbol error at (d2), ff with slow passives: -1.21 fC, outside the project's
  +-0.78 fC**, as in the run before the limiters (the DAC did not change). It is the 1-clock
  pulse; the same bench at the locked corners gives -0.41 / -0.11 / +0.09 fC (CI-3), so the
  miss belongs to this crossing: fast transistors against slow passives (rppd and cap_cmim
  wcs) at 3.3 V and 27 C, which no locked corner holds. Pending (crossings).
- **COA Z-side mirrors out of saturation at (d2)** (coa_op, schematic COA): MZP2 VDS - Vdsat
  = -0.036 V. The Z side's stack (design note, stack table) closes with about 0.1 V here: the
  X stage's quiescent current is about twice that at ss, and through the 150 kohm
  degeneration at res wcs it drops 0.39 V while VSG(M13) falls to 0.80 V. The extracted COA's
  gain at (d2) is still 80.8 dB and its phase margin 63.2 deg. Pending (crossings).
- **coa_loop at (b) gave no figure**: its DC point on the extracted COA with the limiters left
  N1 1.46 V from VCM (the bench refuses a figure unless N1 is within 0.1 V), as at the locked
  fast corner before the nodeset of X1 and X2 at X's level (design failures); that guess
  does not carry (b). The AC loop at (b) is therefore not measured here; at the locked fast
  corner the margin is 62.6 deg (CI-3). Pending (crossings).
- **The modulator at (a) gave no figure**: with the machine loaded, ngspice had not finished
  after 30 minutes (the bench's 10 minutes, tripled twice by patience). (a) is the locked slow
  corner, whose 4 uA run in CI-3 went through with density_err 0.
- **COA UGF below 15 MHz at (b), (c) and (d2)**: 15.0, 13.8 and 14.2 MHz. The 15 MHz row binds
  at slow (16.2 MHz here), so these are not misses; hot (c) is 2.4 MHz lower than cold (a).
- **Phase margin** holds wherever it ran; its least is 57.3 deg at (d1) (ss with low R and C).
- bias_startup settles in 9.98 to 12.6 us at every crossing (aim 15 us); noise is 0.205 to
  0.258 nA and psr at most 0.075 uA/V (at (c)), all within their limits; the whole modulator
  holds its density within 0.004 of 0.5 at the four crossings where it finished.

The extracted COA2's rppd segments print many "V(i1,c) voltage is greater than specified by
vmax" model warnings in the modulator runs; they do not stop the run and are not judged here.

## Datasheet plots

`make datasheet-plots` (mk/plots.mk; generator measure/plots.py):

- doc/plots/coa_gain_phase.png: COA1's open-loop current gain and phase against frequency,
  loaded as integrator 1 (coa_ac's circuit, benches/coa_ac_plot.sp), extracted COA with the
  limiters, slow and typical; run build/plots/coa_ac_plot, 2026-12-24, commit 721bdf3. Slow:
  103.4 dB, UGF 16.2 MHz, phase -127 deg there; typical: 97.7 dB, 15.8 MHz, -124 deg.
- doc/plots/input_noise.png: input-referred current noise density of the channel, 100 Hz to
  20 kHz, at 4 uA with the DAC held on (the noise bench's set-up, benches/noise_plot.sp; a
  .noise estimate), extracted COA, typical, slow and fast; run build/plots/noise_plot,
  2026-12-24, commit 721bdf3. in_rms_na: typical 0.228, slow 0.205, fast 0.259 nA.
  Flicker noise sets the band's total: the density falls from 7.4 to 9.9 pA/sqrt(Hz) at
  100 Hz to a floor of about 1.1 pA/sqrt(Hz) near 10 kHz.

ngspice's inoise_total, the figure the noise row reads, is 4.7% above the trapezoid integral
of the input-referred spectrum that the same run writes, at all three corners (0.2284 against
0.2181 nA at typical). 4.7% is the ratio of adjacent points at 50 a decade (10^0.02 = 1.047);
the cause was not traced. The legend gives both; the row's figure is the larger.
