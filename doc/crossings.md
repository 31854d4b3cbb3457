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
`signoff sim dev/crossings.toml BENCH --corner ...` one run at a time, folders under
build/crossings/, 2026-12-24, cells of commit 0fd2286 (analog/ and the benches unchanged from
it except benches/modulator.sp, below). The table is `make crossings-table` (measure/crossings.py
reading each run's log).

- Extracted COA (layout key, build/gds/coa.gds from `make build/gds/coa.gds`, C-only
  extraction by signoff) in coa_ac, coa_loop, noise, psr and the modulator; the other blocks
  are schematic. coa_op reads device operating points by name and runs with `--schematic`
  (schematic COA). dac_char, comparator_char, level_shifter_char and bias_startup hold no COA.
- Modulator: benches/modulator.sp as it stood from 02:47 that day, later than commit
  0fd2286: the run starts from `.ic` on N1, N2, X1, X2 and IN, and the clock edge is the
  parameter tedge = 1 ns (the same 1 ns edges as 0fd2286's clock). The first run of the modulator
  (02:18 to 02:54, the deck before the `.ic`) gave density_err -0.0078 (a), -0.0039 (b),
  +0.0078 (d1), -0.0078 (d2), and stopped at (c): 'Timestep too small' at 45.0 us of 62.7 us,
  "trouble with node vdd". With the `.ic` start, (c) runs through (table).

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
| coa_ac | dc_gain_db (dB) | >= 70 at slow | 106.2 | 86.6 | 101.5 | 104.7 | 83.1 |
| coa_ac | ugf_mhz (MHz) | >= 15 at slow | 16.7 | 15.0 (b) | 13.9 (b) | 17.9 | 14.1 (b) |
| coa_loop | pm1_deg (deg) | >= 55 | 58.2 | 62.7 | 60.6 | 56.4 | 63.8 |
| coa_loop | pm2_deg (deg) | >= 55 | 58.0 | 62.8 | 60.6 | 56.6 | 63.8 |
| coa_loop | pm_deg (deg) | >= 55 | 58.0 | 62.7 | 60.6 | 56.4 | 63.8 |
| coa_op | hr_tl (V) | >= 0 (0.3 V kept) | 0.879 | 1.19 | 0.92 | 1.05 | 1.33 |
| coa_op | least:hr_* (V) | >= 0 | 0.281 (hr_outn_up) | 0.128 (hr_zn) | 0.19 (hr_outn_up) | 0.347 (hr_x_dn) | 0.0807 (hr_zn) |
| coa_op | least:*_sat (V) | >= 0 | 0.0396 (m13_sat) | 0.0392 (mzn2c_sat) | 0.0424 (m13_sat) | 0.0367 (m13_sat) | **-0.0364 (mzp2_sat) aim** |
| noise | in_rms_na (nA) | <= 0.3 | 0.204 | stopped [1] | 0.227 | 0.235 | 0.212 |
| dac_char | idac1_ua (uA) | - | 8.0001 | 8.0013 | 7.9985 | 8.0013 | 8.0012 |
| dac_char | isi_fc (fC) | within +-0.78 | -0.405 | -0.129 | 0.212 | 0.091 | **-1.21 MISS** |
| dac_char | overlap_ns (ns) | - | 4.14 | 3.66 | 5.34 | 2.76 | 4.39 |
| comparator_char | offset_mv (mV) | - | -0.161 | 0.229 | -0.181 | -0.0244 | 0.532 |
| comparator_char | delay_ns (ns) | - | 1.25 | 1.18 | 1.5 | 1.31 | 1.02 |
| comparator_char | errors | 0 | 0 | 0 | 0 | 0 | 0 |
| level_shifter_char | tpd_rise_ns (ns) | - | 0.681 | 0.38 | 0.649 | 0.492 | 0.285 |
| level_shifter_char | tpd_fall_ns (ns) | - | 1.66 | 1.13 | 1.66 | 1.28 | 0.946 |
| level_shifter_char | iavg_ua (uA) | - | 0.246 | 0.259 | 0.25 | 0.278 | 0.287 |
| level_shifter_char | ileak_hi_pa (pA) | - | 0.00289 | 9.68 | 0.309 | 0.0153 | 2.69 |
| level_shifter_char | ileak_lo_pa (pA) | - | 0.00755 | 31.5 | 2.08 | 0.0724 | 1.73 |
| bias_startup | settle_us (us) | <= 15 | stopped [2] (printed 17.2 before, outside the aim) | stopped [2] (printed 12.4 before) | stopped [2] (printed 17.5 before, outside the aim) | stopped [2] (printed 11.9 before) | stopped [2] (printed 17.0 before, outside the aim) |
| bias_startup | vret_ripple_mv (mV) | - | stopped [2] (printed 27.7 before) | stopped [2] (printed 33.7 before) | stopped [2] (printed 27.3 before) | stopped [2] (printed 34.1 before) | stopped [2] (printed 27.6 before) |
| bias_startup | vret_vcm_sq_mv (mV) | - | stopped [2] (printed -159.1 before) | stopped [2] (printed -138.4 before) | stopped [2] (printed -202.1 before) | stopped [2] (printed -118.3 before) | stopped [2] (printed -158.9 before) |
| bias_startup | bias_idd_ua (uA) | - | stopped [2] | stopped [2] | stopped [2] | stopped [2] | stopped [2] |
| psr | psr_ua_v (uA/V) | <= 0.1 | 0.0488 | stopped [3] | 0.072 | 0.0419 | 0.0474 |
| modulator | density | - | 0.5000 | 0.5039 | 0.5039 | 0.4961 | 0.5000 |
| modulator | density_err | within +-0.02 | +0.0000 | +0.0039 | +0.0039 | -0.0039 | +0.0000 |

[1] noise: N1 is more than 0.1 V from VCM: no figure

[2] bias_startup: Error: no such device or model name n.xb.xrv2.nr1

[3] psr: N1 is more than 0.1 V from VCM: no figure

## What the table shows

- **DAC inter-symbol error at (d2), ff with slow passives: -1.21 fC, outside the project's
  +-0.78 fC.** It is the 1-clock pulse (isi_n1_fc -1.21; 2 clocks -0.63, 3 to 8 clocks
  -0.18 to -0.29 fC). The same bench at the locked corners, same cells, same day
  (build/crossings/dac_char_locked: fast +0.086 fC, typical -0.106 fC) is well within, so
  the miss belongs to this crossing: fast transistors against slow passives (rppd and
  cap_cmim wcs) at 3.3 V and 27 C, which no locked corner holds.
- **COA Z-side mirrors out of saturation at (d2)** (coa_op, schematic COA): MZP2 VDS - Vdsat
  = -0.036 V, MZN2 -0.022 V (their cascodes keep 0.14 and 0.10 V). The Z side's stack
  (design note, stack table: IR of the degeneration + Vdsat of mirror and cascode under
  VSG(M13)) closes with 0.11 and 0.08 V here, against 0.53 and 0.46 V at (a): the X stage's
  quiescent current is 2.38 uA at ff against 1.19 uA at ss (iq_x_ua), and through the
  150 kohm degeneration at res wcs it drops 0.39 V (0.20 V at (a)), while VSG(M13) falls to
  0.80 V (0.97 V at (a)). At (b), with res bcs, the same devices keep 0.04 to 0.09 V. The extracted COA's gain at (d2) is still 83 dB and its
  phase margin 64 deg, so the loop figures do not show it; the mirror's accuracy at (d2) is
  not measured here.
- **COA UGF below 15 MHz at (b), (c) and (d2)**: 14.97, 13.93 and 14.14 MHz. The 15 MHz row
  binds at slow (16.7 MHz here), so these are not misses; they say that the slow corner is
  not the lowest UGF of the range: hot (c) is 2.7 MHz lower than cold (a).
- **Phase margin** holds at every crossing; its least is 56.4 deg at (d1) (ss with low R and
  C), 1.4 deg above the limit and below the slow corner's 58.0 deg.
- **noise and psr stopped at (b)**: the DC point failed (gmin and source stepping failed,
  singular matrix at nets inside the extracted COA2), leaving N1 at 0.05 V and N2 at 3.13 V,
  and the benches refused to give a figure. benches/noise.sp and benches/psr.sp
  (benches/held_channel.inc) have no rshunt, which coa_loop and the modulator use for the
  extracted COA. A scratch copy of each (b) deck with `.options rshunt=1e12` added
  (build/crossings/diag_noise, diag_psr; not a project bench) found the DC point (N1 and N2
  within 10 mV of VCM in the noise deck) and gave in_rms_na = 0.257 nA and psr_ua_v = 0.043 uA/V, both within
  limits; the table keeps the benches' own result, stopped.
- **bias_startup stopped at every crossing**: the bench's last lines read the current of
  `xb.xrv2`, a resistor that the bias cell no longer has (VCM is now made from VSS through
  `XRV`), so ngspice stops on a missing device and the run is void. The figures it printed
  before the error are in the table as printed; their settling time, 17.0 to 17.5 us at (a),
  (c) and (d2) (the VCM line), is beyond the bench's 15 us aim. The bench has to follow the
  cell before these figures count.
- The whole modulator holds its density within 0.004 of 0.5 at every crossing.
- Noise is 0.20 to 0.24 nA where it ran, within 0.3 nA; psr is at most 0.072 uA/V, at (c).

The extracted COA2's rppd segments print many "V(i1,c) voltage is greater than specified by
vmax" model warnings in the modulator at (b) (42 thousand lines, also seen at a lower count at
(a) and (d2)); they do not stop the run and are not judged here.

## Run times

Wall time on eight cores shared with other simulations (load 7 to 12 throughout), one ngspice
thread a run, at most two of these at once; each `signoff sim` call also extracts the COA.

| bench | five crossings | each |
|---|---|---|
| coa_ac | 505 s | 1.3 to 2.0 min |
| coa_loop | 112 s | about 22 s |
| coa_op (schematic) | 3 s | under 1 s |
| noise | 445 s | about 1.5 min |
| comparator_char | 125 s | about 25 s |
| level_shifter_char | 12 s | 2 s |
| bias_startup | 30 s | 6 s |
| psr | 568 s | about 1.9 min |
| dac_char | 713 s | 2.3 to 2.5 min |
| dac_char at the locked fast and typical corners (two at once) | 2 runs | about 3 min |
| modulator, first run (one at a time) | 2159 s | 7.1 to 8.1 min; (c) stopped after 5.3 min |
| modulator, `.ic` deck: (a), (b), (d1), (d2) two at a time; (c) alone | 982 s; 428 s | 7.1 to 8.4 min |

## Datasheet plots

`make datasheet-plots` (mk/plots.mk; generator measure/plots.py):

- doc/plots/coa_gain_phase.png: COA1's open-loop current gain and phase against frequency,
  loaded as integrator 1 (coa_ac's circuit, benches/coa_ac_plot.sp), extracted COA, slow and
  typical; run build/plots/coa_ac_plot, 2026-12-24. Slow: 106.2 dB at 10 Hz, UGF 16.7 MHz,
  phase -128 deg there; typical: 100.2 dB, 16.0 MHz, -124 deg. 187 s for both runs.
- doc/plots/input_noise.png: input-referred current noise density of the channel, 100 Hz to
  20 kHz, at 4 uA with the DAC held on (the noise bench's set-up, benches/noise_plot.sp; a
  .noise estimate), extracted COA, typical, slow and fast; run build/plots/noise_plot,
  2026-12-24. in_rms_na: typical 0.228, slow 0.204, fast 0.258 nA. 304 s for the three runs.
  Flicker noise sets the band's total: the density falls from 7.4 to 9.9 pA/sqrt(Hz) at
  100 Hz to a floor of about 1.1 pA/sqrt(Hz) near 10 kHz.

ngspice's inoise_total, the figure the noise row reads, is 4.7% above the trapezoid integral
of the input-referred spectrum that the same run writes, at all three corners (0.2277 against
0.2174 nA at typical). 4.7% is the ratio of adjacent points at 50 a decade (10^0.02 = 1.047);
the cause was not traced. The legend gives both; the row's figure is the larger.
