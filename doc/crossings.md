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
`make crossings CROSS_SIM="signoff sim dev/crossings.toml -j 5"`: `signoff sim dev/crossings.toml
BENCH --corner ...`, five runs at once, folders under build/crossings/, 2026-12-25, cells and
benches of commit 1518326 (the COA of reviews R-10 and R-12, VRET's 60 uA pull-up, C1 = 10 pF
and R2 = 88 kohm; the stamp, written before that commit, reads 3f0d045 with uncommitted edits,
which were 1518326's). The table is `make crossings-table` (measure/crossings.py reading each
run's log; coa_loop_load, a command bench, from its command.log).

- Extracted COA (layout key, build/gds/coa.gds from `make build/gds/coa.gds`, C-only
  extraction by signoff) in coa_ac, coa_loop, coa_loop_load, noise, psr and the modulator; the
  other blocks are schematic. coa_op reads device operating points by name and runs with
  `--schematic` (schematic COA). dac_char, comparator_char, level_shifter_char and
  bias_startup hold no COA.
- Other simulations and layout runs shared the machine (load 5 to 9 on 8 cores).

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
| coa_loop | pm1_deg (deg) | >= 55 | 62.4 | 64.7 | 64.4 | 61.5 | 65.0 |
| coa_loop | pm2_deg (deg) | >= 55 | 62.7 | 65.9 | 65.0 | 62.5 | 65.7 |
| coa_loop | pm_deg (deg) | >= 55 | 62.4 | 64.7 | 64.4 | 61.5 | 65.0 |
| coa_loop_load | pm_load_deg (deg) | >= 55 | 61.1 | 63.7 | 63.3 | 60.5 | 64.0 |
| coa_op | hr_tl (V) | >= 0 (0.3 V kept) | 0.802 | 1.1 | 0.828 | 0.968 | 1.25 |
| coa_op | least:hr_* (V) | >= 0 | 0.252 (hr_outn_up) | 0.166 (hr_zn) | 0.158 (hr_outn_up) | 0.347 (hr_x_dn) | 0.114 (hr_zn) |
| coa_op | least:*_sat (V) | >= 0 | 0.0224 (m13_sat) | 0.0569 (m14_sat) | 0.0226 (m13_sat) | 0.0186 (m13_sat) | **-0.0363 (mzp2_sat) aim** |
| noise | in_rms_na (nA) | <= 0.3 | 0.206 | 0.258 | 0.229 | 0.236 | 0.213 |
| dac_char | idac1_ua (uA) | - | 8.0001 | 8.0013 | 7.9985 | 8.0013 | 8.0012 |
| dac_char | isi_fc (fC) | within +-0.78 | 0.452 | 0.292 | 0.364 | 0.24 | -0.703 |
| dac_char | overlap_ns (ns) | - | 4.14 | 3.66 | 5.4 | 2.76 | 4.39 |
| comparator_char | offset_mv (mV) | - | -0.522 | 0.63 | -0.62 | 0.376 | 0.288 |
| comparator_char | delay_ns (ns) | - | 1.21 | 1.25 | 1.44 | 1.41 | 0.973 |
| comparator_char | errors | 0 | 0 | 0 | 0 | 0 | 0 |
| level_shifter_char | tpd_rise_ns (ns) | - | 0.681 | 0.38 | 0.649 | 0.492 | 0.285 |
| level_shifter_char | tpd_fall_ns (ns) | - | 1.66 | 1.13 | 1.66 | 1.28 | 0.946 |
| level_shifter_char | iavg_ua (uA) | - | 0.246 | 0.259 | 0.25 | 0.278 | 0.287 |
| level_shifter_char | ileak_hi_pa (pA) | - | 0.00289 | 9.68 | 0.309 | 0.0153 | 2.69 |
| level_shifter_char | ileak_lo_pa (pA) | - | 0.00755 | 31.5 | 2.08 | 0.0724 | 1.73 |
| bias_startup | settle_us (us) | <= 15 | 12.1 | 9.98 | 12.4 | 9.98 | 11.7 |
| bias_startup | vret_ripple_mv (mV) | - | 28.4 | 34.6 | 27.8 | 35.0 | 28.3 |
| bias_startup | vret_vcm_sq_mv (mV) | - | -164.0 | -144.1 | -208.1 | -123.6 | -164.0 |
| bias_startup | bias_idd_ua (uA) | - | 104.7 | 105.4 | 104.8 | 104.5 | 105.8 |
| psr | psr_ua_v (uA/V) | <= 0.1 | 0.0461 | 0.0393 | 0.072 | 0.0386 | 0.0435 |
| modulator | density | - | 0.5000 | 0.5000 | 0.5000 | 0.5039 | 0.5000 |
| modulator | density_err | within +-0.02 | +0.0000 | +0.0000 | +0.0000 | +0.0039 | +0.0000 |

No run stopped.

## What the table shows

- **Every run went through**, the five whole-modulator transients included (45-minute limit;
  density_err 0 at four crossings, +0.0039 at (d1)). coa_loop has its DC point at (b) now
  (64.7 deg; none before the COA of review R-10).
- **Phase margin under load** (coa_loop_load, the loop's DC output currents on each OUTN):
  60.5 to 64.0 deg, least at (d1); unloaded (coa_loop) 61.5 to 65.0 deg.
- **DAC inter-symbol error at (d2)** is -0.70 fC, inside the project's +-0.78 fC (-1.21 fC in
  the run of 721bdf3). The DAC did not change; the only change in dac_char's circuit since
  then is VRET's follower, whose pull-up went from 20 to 60 uA. How that moves the error was
  not traced.
- **COA Z-side mirrors out of saturation at (d2)** (coa_op, schematic COA): MZP2 VDS - Vdsat
  = -0.036 V, MZN2 -0.021 V, unchanged. The cascode gates come from long diodes (MCPZ, MCNZ)
  whose VGS does not follow the rppd corner, while the mirrors' sources sit 1.73 uA x 150
  kohm from the rail: at fast transistors (low VGS) with slow rppd (high R) the cascodes leave
  the mirrors about 0.04 V short, and the cascodes themselves keep 0.19 / 0.14 V. A cascode
  bias that follows R (an rppd in series with each diode) is the mend; not tried. The
  extracted COA's gain at (d2) is 82.9 dB and its margin 65.0 deg. Pending (crossings).
- **COA UGF below 15 MHz at (c), ss hot**: 14.8 MHz (13.8 before). The 15 MHz row binds at
  slow (17.5 MHz here), so it is not a miss; hot (c) is 2.8 MHz lower than cold (a). Pending
  (crossings), against the 15 MHz aim at the crossings.
- bias_startup settles in 9.98 to 12.4 us at every crossing (aim 15 us); noise is 0.206 to
  0.258 nA and psr at most 0.072 uA/V (at (c)), all within their limits.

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
