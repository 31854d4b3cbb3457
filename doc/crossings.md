# Crossings of the specification's ranges

The locked corners are typical, slow (ss, 3.135 V, 0 C, resistors and capacitors wcs, logic
1.08 V) and fast (ff, 3.465 V, 70 C, bcs, 1.32 V). The specification holds the design over
process corners, 3.135 to 3.465 V, 1.08 to 1.32 V and 0 to 70 C, so these runs go to the
crossings that the three corners leave out: each block's shortest bench once at each, one
whole-modulator transient at 4 uA and the model's SNDR with that crossing's block figures. They gate nothing; no circuit was changed for them.

| crossing | process | VDD | VDDL | temp | rppd, cap_cmim |
|---|---|---|---|---|---|
| (a) slow and cold (the locked slow corner) | ss | 3.135 V | 1.08 V | 0 C | wcs |
| (b) fast and hot at the low supply | ff | 3.135 V | 1.08 V | 70 C | bcs |
| (c) slow transistors hot | ss | 3.135 V | 1.08 V | 70 C | wcs |
| (d1) slow transistors, fast passives | ss | 3.3 V | 1.2 V | 27 C | bcs |
| (d2) fast transistors, slow passives | ff | 3.3 V | 1.2 V | 27 C | wcs |

## Runs

Configuration dev/crossings.toml (corners slow, fast_hot_low, slow_hot, ss_rc_bcs, ff_rc_wcs),
`make crossings CROSS_SIM="signoff sim dev/crossings.toml -j 6"`: `signoff sim dev/crossings.toml
BENCH --corner ...`, up to six runs at once, folders under build/crossings/, 2026-12-25, commit
f32ef8a (the stamp), 31 minutes. model_sndr joined the list after that run and was run alone
the same way (`signoff sim dev/crossings.toml -j 5 model_sndr --corner ...`, the same cells,
4 minutes). The table is `make crossings-table` (measure/crossings.py reading each run's log;
coa_loop_load and model_sndr, command benches, from their command.log).

- Extracted COA, DAC and comparator (layout keys, build/gds/*.gds from `make layout`, C-only
  extraction by signoff) wherever a bench holds them: coa_ac, coa_loop, coa_loop_load, noise,
  psr, dac_char, comparator_char, model_sndr (its block decks) and the modulator. The bias cell
  and the level shifters are schematic. coa_op reads device operating points by name and runs
  with `--schematic` (every block schematic).
- No other simulation shared the machine.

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
| coa_ac | dc_gain_db (dB) | >= 70 at slow | 103.4 | 88.6 | 99.8 | 102.1 | 82.9 |
| coa_ac | ugf_mhz (MHz) | >= 15 at slow | 17.5 | 16.4 | 14.8 (b) | 18.6 | 15.8 |
| coa_loop | pm1_deg (deg) | >= 55 | 62.3 | 64.6 | 64.4 | 61.4 | 65.0 |
| coa_loop | pm2_deg (deg) | >= 55 | 61.9 | 65.5 | 64.3 | 62.1 | 65.3 |
| coa_loop | pm_deg (deg) | >= 55 | 61.9 | 64.6 | 64.3 | 61.4 | 65.0 |
| coa_loop_load | pm_load_deg (deg) | >= 55 | 60.3 | 63.3 | 62.6 | 60.1 | 63.6 |
| coa_op | hr_tl (V) | >= 0 (0.3 V kept) | 0.802 | 1.1 | 0.828 | 0.968 | 1.25 |
| coa_op | least:hr_* (V) | >= 0 | 0.252 (hr_outn_up) | 0.166 (hr_zn) | 0.158 (hr_outn_up) | 0.347 (hr_x_dn) | 0.114 (hr_zn) |
| coa_op | least:*_sat (V) | >= 0 | 0.0224 (m13_sat) | 0.0569 (m14_sat) | 0.0226 (m13_sat) | 0.0186 (m13_sat) | **-0.0363 (mzp2_sat) aim** |
| noise | in_rms_na (nA) | <= 0.3 | 0.206 | 0.258 | 0.229 | 0.236 | 0.213 |
| dac_char | idac1_ua (uA) | - | 8.0000 | 8.0013 | 7.9983 | 8.0013 | 8.0012 |
| dac_char | isi_fc (fC) | within +-0.78 | -0.449 | 0.162 | -0.597 | -0.111 | **-1.23 MISS** |
| dac_char | overlap_ns (ns) | - | 5.7 | 5.04 | 7.39 | 3.81 | 5.91 |
| comparator_char | offset_mv (mV) | - | 0.327 | 1.29 | 0.522 | 0.981 | 0.962 |
| comparator_char | delay_ns (ns) | - | 2.31 | 2.33 | 2.78 | 2.68 | 1.84 |
| comparator_char | errors | 0 | 0 | 0 | 0 | 0 | 0 |
| level_shifter_char | tpd_rise_ns (ns) | - | 0.681 | 0.38 | 0.649 | 0.492 | 0.285 |
| level_shifter_char | tpd_fall_ns (ns) | - | 1.66 | 1.13 | 1.66 | 1.28 | 0.946 |
| level_shifter_char | iavg_ua (uA) | - | 0.246 | 0.259 | 0.25 | 0.278 | 0.287 |
| level_shifter_char | ileak_hi_pa (pA) | - | 0.00289 | 9.68 | 0.309 | 0.0153 | 2.69 |
| level_shifter_char | ileak_lo_pa (pA) | - | 0.00755 | 31.5 | 2.08 | 0.0724 | 1.73 |
| bias_startup | settle_us (us) | <= 15 | 12.1 | 9.98 | 12.4 | 9.98 | 11.6 |
| bias_startup | vret_ripple_mv (mV) | - | 28.4 | 34.6 | 27.8 | 35.0 | 28.3 |
| bias_startup | vret_vcm_sq_mv (mV) | - | -165.1 | -145.0 | -209.0 | -124.6 | -164.9 |
| bias_startup | bias_idd_ua (uA) | - | 97.1 | 97.8 | 97.1 | 96.9 | 98.2 |
| psr | psr_ua_v (uA/V) | <= 0.1 | 0.045 | 0.0371 | 0.0757 | 0.0364 | 0.0415 |
| modulator | density | - | 0.5000 | 0.4961 | 0.5000 | 0.5000 | 0.5000 |
| modulator | density_err | within +-0.02 | +0.0000 | -0.0039 | +0.0000 | +0.0000 | +0.0000 |
| model_sndr | sndr_db (dB) | >= 70 | 75.7 | 75.2 | 74.7 | 75.5 | 72.8 |

No run stopped.

## What the table shows

- **Every run went through**, the five whole-modulator transients included (density_err 0 at
  four crossings, -0.0039 at (b)).
- **The channel's SNDR across the range** (model_sndr: the model with the block figures
  simulated at the same crossing): 75.7 / 75.2 / 74.7 / 75.5 / 72.8 dB at (a) / (b) / (c) /
  (d1) / (d2), against the specification's 70 dB. The lowest is at (d2), where the DAC's
  inter-symbol error misses (below).
- **DAC inter-symbol error at (d2)**, fast transistors with slow passives: -1.23 fC against the
  project's +-0.78 fC (MISS). With the DAC schematic it read -0.70 fC in the run before this
  (commit 1518326), so the drawn DAC's wiring adds about half a femtocoulomb there; at the four
  other crossings it reads -0.60 to +0.16 fC. The error is the lone pulse's (isi_n1_fc; two
  pulses -0.14, three +0.25 fC). Why the slow rppd corner with fast transistors moves it was not
  traced. model_sndr there, with this isi among its block figures, gives 72.8 dB, the lowest of
  the range; how much of the 2 to 3 dB it loses against the other crossings is the isi's was not
  separated. Pending (crossings).
- **Phase margin under load** (coa_loop_load, the loop's DC output currents on each OUTN):
  60.1 to 63.6 deg, least at (d1); unloaded (coa_loop) 61.4 to 65.0 deg.
- **COA Z-side mirrors out of saturation at (d2)** (coa_op, schematic COA): MZP2 VDS - Vdsat
  = -0.036 V, unchanged. The cascode gates come from long diodes (MCPZ, MCNZ) whose VGS does
  not follow the rppd corner, while the mirrors' sources sit 1.73 uA x 150 kohm from the rail:
  at fast transistors (low VGS) with slow rppd (high R) the cascodes leave the mirrors about
  0.04 V short, and the cascodes themselves keep 0.19 / 0.14 V. A cascode bias that follows R
  (an rppd in series with each diode) is the mend; not tried. The extracted COA's gain at (d2)
  is 82.9 dB and its margin 65.0 deg. Pending (crossings).
- **COA UGF below 15 MHz at (c), ss hot**: 14.8 MHz. The 15 MHz row binds at slow (17.5 MHz
  here), so it is not a miss; hot (c) is 2.8 MHz lower than cold (a). Pending (crossings),
  against the 15 MHz aim at the crossings.
- **The extracted comparator** decides in 1.84 to 2.78 ns (1.0 to 1.5 ns schematic, the run
  before) with no wrong decision; its offset in this bench is 0.33 to 1.29 mV.
- bias_startup settles in 9.98 to 12.4 us at every crossing (aim 15 us); noise is 0.206 to
  0.258 nA and psr at most 0.076 uA/V (at (c)), all within their limits.

The extracted COA2's rppd segments print many "V(i1,c) voltage is greater than specified by
vmax" model warnings in the modulator runs; they do not stop the run and are not judged here.

## Datasheet plots

`make datasheet-plots` (mk/plots.mk; generator measure/plots.py):

- doc/plots/coa_gain_phase.png: COA1's open-loop current gain and phase against frequency,
  loaded as integrator 1 (coa_ac's circuit, benches/coa_ac_plot.sp, C1 = 10 pF and R2 = 88
  kohm), extracted COA, slow and typical; run build/plots/coa_ac_plot, 2026-12-25, commit
  1518326. Slow: 103.4 dB, UGF 17.5 MHz, phase -126 deg there; typical: 98.2 dB, 17.2 MHz,
  -123 deg.
- doc/plots/input_noise.png: input-referred current noise density of the channel, 100 Hz to
  20 kHz, at 4 uA with the DAC held on (the noise bench's set-up, benches/noise_plot.sp; a
  .noise estimate), extracted COA, typical, slow and fast; run build/plots/noise_plot,
  2026-12-25, commit 1868ec0 (the crossings' documents uncommitted). in_rms_na: typical
  0.229, slow 0.206, fast 0.259 nA.
  Flicker noise sets the band's total: the density falls from 7.4 to 9.9 pA/sqrt(Hz) at
  100 Hz to a floor of about 1.1 pA/sqrt(Hz) near 10 kHz.

ngspice's inoise_total, the figure the noise row reads, is 4.7% above the trapezoid integral
of the input-referred spectrum that the same run writes, at all three corners (0.2290 against
0.2188 nA at typical). 4.7% is the ratio of adjacent points at 50 a decade (10^0.02 = 1.047);
the cause was not traced. The legend gives both; the row's figure is the larger.
