# PPG photodiode channel: datasheet

The photodiode channel of a wearable heart-rate (PPG) chip on IHP SG13G2: a current-input,
second-order, continuous-time delta-sigma modulator on one 3.3 V supply, whose two
integrators use the current operational amplifier (COA) of Awad and Soliman, followed by a
sinc3 decimator by 128 on the kit's standard cells (1.2 V). It turns 0 to 8 uA of
photodiode current into 22-bit words at 40 kS/s over a 20 kHz band.

Every figure below names the run that made it and says whether it comes from the model, the
schematic or the extracted layout. "CI" is `.ci/run` on a clean clone (`signoff run` of
signoff/ppg_adc.toml, signoff/coa.toml, signoff/dac.toml and signoff/comparator.toml, whose
report is build/signoff/*/report.json);
"`signoff sim`" marks a design-time run of one bench at one corner; "sweeps" the recorded
make targets (doc/sweeps.md); "crossings" the crossing corners (doc/crossings.md).

## Block diagram

```
 photodiode: Ipd || Cpd (10 to 50 pF), anode at VSS
   |
   IN --[Rs 47k]-- X1 ---+---[C1 10p]--+ N1 --[R2 88k]--- X2 ---+---[C2 2p]---+ N2 --> comparator INN
                         |             |                        |  [RD2 47k]  |     VCM -> INP
                    COA1 X  Y=VCM   OUTN                   COA2 X  to VRET    OUTN
                         |  OUTP -[150k]-> VRET                 |  OUTP -[150k]-> VRET
   dac OUT1 (0 / 8 uA) --+               dac OUT2 (-/+ 2 uA) ----+
   dac DUMP1, DUMP2 -> VRET;   D, DB <- comparator's SR latch (3.3 V)

   CLK 3.3 V -> comparator (StrongARM + NOR SR latch) -> Q, QB -> dac D, DB
                                           Q -> level_shifter -> DOUT (1.2 V)
   CLK -> level_shifter -> CLKL (1.2 V);   DOUT, CLKL -> decimator -> data[21:0], valid
   IREF (8 uA sunk by the user) -> dac's reference leg: VBP VBPC -> bias: VBN VBNC, VCM from VSS,
   VRET at the X level
```

## Pins

| pin | direction | domain | carries |
|---|---|---|---|
| VDD | supply | 3.3 V analog | modulator, bias, DAC, comparator (20 pF on-chip decoupling) |
| VDDL | supply | 1.2 V logic | level shifters' outputs, decimator (5 pF on-chip decoupling) |
| VSS | ground | both | photodiode anode, substrate |
| IN | input | analog | photodiode cathode: 0 to 8 uA out of the pin; sits at the COA's X level, about VCM - 0.17 V |
| IREF | input | analog | reference: the user sinks 8 uA from it (1 Gohm of leakage allowed) |
| CLK | input | 3.3 V | 5.12 MHz clock, 1 to 5 ns edges; the comparator decides on its rising edge |
| DOUT | output | 1.2 V | the bitstream, 1 = DAC on (ones-density = Ipd / 8 uA), valid half a period after CLK rises |
| CLKL | output | 1.2 V | CLK shifted to 1.2 V, for the decimator |
| clk, rst_n, din | decimator inputs | 1.2 V | CLKL; reset, active low, asserted at once and released at any phase (below); DOUT (registered on clk's falling edge) |
| data[21:0], valid | decimator outputs | 1.2 V | unsigned sinc3 word, 0 (dark) to 2^21 (8 uA), 2^20 at 4 uA; valid a one-clock pulse with each word, 40 kS/s |

Decimator reset: rst_n low clears every register at once, with or without clk (data = 0,
valid = 0). rst_n may rise at any phase of clk: a two-register synchroniser inside takes
the release on clk's rising edge and frees the rest of the decimator one edge later.
Counting rising edges from the first one after the release (edge 0; a release on a rising
edge may be taken at that edge itself, one clock earlier), word w is stored on edge
128 w + 129 and the first valid word (w = 3) on edge 513: valid first rises 513 clocks after
edge 0, 100.2 to 100.4 us after the release. Releases at 24 phases of the clock give the
words of the RTL header's equation on those edges, at most one clock apart
(phase_mismatches 0, unknowns 0: decimator_reset, `signoff sim`, RTL in Icarus, branch
reset, 2026-12-25).

## Operating conditions

| quantity | min | typical | max | note |
|---|---|---|---|---|
| VDD | 3.135 | 3.3 | 3.465 V | corners slow / typical / fast |
| VDDL | 1.08 | 1.2 | 1.32 V | |
| temperature | 0 | 27 | 70 C | |
| IREF | | 8 | | uA sunk, from a reference; IDAC1 is a 1:1 copy |
| clock | | 5.12 | | MHz, 50 ohm source, 1 to 5 ns edges (sweeps) |
| photodiode current | 0 | | 8 | uA; 0.1 and 7.9 uA run with integrator 2 at its rail (overload) |
| photodiode capacitance | 10 | 20 | 50 | pF (sweeps) |

## Results

Rows of the specification (the locked limits) and the project's own rows. Figures at slow /
typical / fast. "CI-17" is `.ci/run` on a clean clone of ca4c2e6 (2026-12-25, README): SIGNOFF
PASS for the channel, the COA, the DAC and the comparator. "COA, DAC, comparator extracted"
means those blocks' extracted netlists (capacitance only) with the bias cell and the level
shifters as schematics and the wire loads between blocks estimated.

| row | limit | figure (slow / typical / fast) | from | run |
|---|---|---|---|---|
| density_typical, density | +-0.02 of input / 8 uA, 2, 4, 6 uA | within one bit in 256 at every input and corner: slow 0.0000 at each; typical 0.0000, +0.0039, 0.0000; fast 0.0000 at each | COA, DAC, comparator extracted | CI-17, modulator |
| startup | +-0.02 | +0.0039 / -0.0039 / 0.0000 | COA, DAC, comparator extracted | CI-17, startup |
| coa_gain | >= 70 dB at slow | 103.4 dB (typical 98.2, fast 89.6: model_sndr's coa_ac runs) | COA extracted | CI-17, coa_ac |
| coa_ugf | >= 15 MHz at slow | 17.53 MHz | COA extracted | CI-17, coa_ac and signoff/coa.toml |
| coa_ugf_corners (own, R-12) | >= 15 MHz at every corner | 17.53 / 17.25 / 16.39 MHz | COA extracted | CI-17, coa_ac |
| coa_pm | >= 55 deg | 61.9 / 63.9 / 65.0 deg (OUTN at zero current) | COA, DAC, comparator extracted | CI-17, coa_loop |
| coa_pm_load (own, R-10) | >= 55 deg at every corner | 60.3 / 62.4 / 63.7 deg: the worst of both integrators with OUTN carrying -8, -4, +4, +8 uA (integrator 2: three quarters) | COA, DAC, comparator extracted | CI-17, coa_loop_load |
| noise | <= 0.3 nA rms, 100 Hz to 20 kHz | 0.206 / 0.229 / 0.259 nA (.noise estimate) | COA, DAC, comparator extracted | CI-17, noise |
| offset | within +-300 nA, typical, 30 seeds | 71.0 nA, abs(mean) + 3 sigma | schematic mismatch | CI-17, offset |
| power | <= 1.6 mW, typical | 0.875 mW in all (analog 0.815 from VDD, decimator logic 0.059; VDDL 0.46 uW) | COA, DAC, comparator extracted (analog), synthesised netlist (logic) | CI-17, power |
| sndr | >= 70 dB at -6 dBFS | 75.75 / 75.73 / 75.36 dB | model with the corner's block figures (COA, DAC, comparator extracted) | CI-17, model_sndr |
| sndr_stretch | >= 76 dB (gates nothing) | 75.75 / 75.73 / 75.36 dB: missed at every corner | model | CI-17, model_sndr |
| agreement | +-0.02 at 6 uA | 0.000 / 0.000 / 0.000 | model and COA, DAC, comparator extracted | CI-17, agreement |
| decimator_bench | 0 failures | 0 | RTL around the model | CI-17, decimator_tb |
| decimator_reset | 0 unknowns | 0 | RTL, Icarus | CI-17, decimator_reset |
| decimator_release (own) | 0 releases off the header's words | 0 of 24 (phases of the clock, at and 1 fs either side of both edges) | RTL, Icarus | CI-17, decimator_reset |
| decimator_setup, _hold | >= 0 ns, slow and fast, 5% derate | setup 57.25 ns, hold 0.115 ns (worst, fast); removal from the reset synchroniser 0.229 ns (`signoff sim`, branch reset) | routed, stock ORFS flow | CI-17, decimator_flow |
| decimator_route | 0 | 0 violations | routed | CI-17, decimator_flow |
| isi (own) | within +-0.78 fC | -0.45 / -0.18 / -0.13 fC | DAC extracted, bias cell schematic | CI-17, dac_char |
| psr (own) | <= 0.1 uA/V, 1 to 20 kHz | 0.045 / 0.039 / 0.037 uA/V | COA, DAC, comparator extracted | CI-17, psr |
| isi of the DAC alone (own, signoff/dac.toml) | within +-0.78 fC | -0.10 / -0.25 / -0.28 fC | DAC extracted, bench-made bias lines | CI-17, dac_isi |
| comparator_offset (own, signoff/comparator.toml) | within +-5 mV | 0.34 / 1.02 / 1.55 mV | comparator extracted, bench-made VCM | CI-17, comparator_offset |

Other block figures (CI-3): IDAC1 8.0001 / 8.0012 / 8.0016 uA; the dumps 7.4 to 8.1 mV from
OUT1 (dac_char); VRET 4.7 to 5.6 mV above X1 in the held loop (noise bench). The comparator with
INP on the bias cell's VCM (review R-13; model_sndr's comparator_char runs, `signoff sim` on
branch model, schematic comparator and bias): offset -0.53 / 0.31 / 1.13 mV, delay 1.21 / 1.14 /
1.22 ns, 1.0 to 1.4 fC put on VCM by a decision and given back at the reset, VCM's time constant
1.32 / 1.08 / 0.89 us (with the old 80 kohm, 4 pF divider on INP, CI-3: -0.16 / 0.26 / 0.72 mV
and 1.25 / 1.15 / 1.12 ns). Drawn and extracted (model_sndr's runs in CI-17, slow / typical /
fast): IDAC1 8.000 / 8.001 / 8.002 uA, the DAC's delay 13.0 / 12.7 / 13.2 ns; the comparator's
offset 0.33 / 1.01 / 1.54 mV, delay 2.32 / 2.16 / 2.28 ns, 4.6 to 5.3 fC put on VCM by a decision
and given back at the reset, VCM's time constant 1.33 / 1.09 / 0.89 us.
The COA drawn: 112.6 x 287.2 um (32,335 um2; 30,009 um2 before the ZP-ZN cap of review R-10),
largest distance to a substrate tie 7.2 um (LU.b, 20 um), zero DRC errors and an LVS match in
the kit's decks (signoff/coa.toml, SIGNOFF PASS in CI-3, CI-6, CI-8, CI-11, CI-13, CI-14, CI-15, CI-16 and CI-17).


## Main curves

![SNDR against input level, model, fast corner (make model-plots)](plots/model_sndr_vs_level.png)

![output spectrum at -6 dBFS, model, fast corner](plots/model_spectrum.png)

![input-referred noise density, .noise estimate, extracted COA, three corners (make input-noise-plot)](plots/input_noise.png)

![COA current gain and phase, extracted, slow and typical (make coa-gain-phase-plot)](plots/coa_gain_phase.png)

![COA layout (make layout-plot)](plots/coa_layout.png)

## Start-up, overload and the photodiode capacitance

- Start-up (benches/startup.sp: VDD and VDDL ramp from 0 V in 10 us, clock from the ramp's
  end): the bias lines, VCM and VRET settle 10.0 to 12.3 us after the ramp's start
  (bias_startup, `signoff sim`, schematic, after the VCM filter went to 5 pF), and the
  density over clocks 64 to 319 after the ramp is right at every corner (row startup).
  Start-up time to a correct 64-clock density (measure/startup_time.py, COA extracted,
  sweeps): 3.7 us at 4 uA, typical. At 0.1 and 7.9 uA the loop leaves its first rail only
  after 40 to 98 us, though the tail's density is within 0.007 over the rest of the run
  (doc/sweeps.md, 7 of 7 runs through).
- Overload (benches/overload.sp, `signoff sim dev/channel.toml overload` on the work tree of the
  C1 change, schematic COA and bias, 2026-12-25): after 15 us at 12 uA (over full scale) the
  density is right again within 64 clocks (recovery_err 0 at typical, slow and fast). At 0.1
  and 7.9 uA integrator 2 sits at a rail, integrator 1 within 0.52 / 0.56 / 0.44 V of VCM
  (typical / slow / fast; 0.85 / 0.87 / 0.83 V with C1 = 5 pF and R2 = 176 kohm). While a COA
  is saturated the current limiters of its pair 15/16 hold the channel to 1.18 / 1.16 / 1.19
  times its running current over full scale and 1.12 / 1.15 / 1.18 times with the clock
  stopped (before the limiters, 4.1 to 4.7 times). VRET moves 32 / 29 / 40 mV (49 / 58 / 61
  before its pull-up went from 20 to 60 uA).
- Photodiode capacitance (make cpd-sweep, COA extracted, doc/sweeps.md): 10, 20, 30 and 50 pF
  at 2, 4 and 6 uA (typical) and 50 pF at 4 uA (slow, fast): all 14 runs went through,
  |density_err| at most 0.0039 (one bit in 256), at most 0.0078 over clocks 192 to 319.
- Clock edges (make edge-sweep, COA extracted, doc/sweeps.md, commit f3c1df2): 1, 3 and 5 ns
  edges at 4 uA (three corners) and 6 uA (fast): 12 of 12 runs through, density_err within
  +-0.0039. The comparator takes CLK on its tail and reset gates directly; no edge time in
  that range needs a local buffer.
- Supply rejection: 0.037 to 0.045 uA of input current per volt of VDD ripple, 1 to 20 kHz (CI-17).


## Layout

layout/coa.py (gdstk with the kit's PCells from KLayout's Python module) draws the COA core:
the four output pairs common-centroid with dummies, the Z mirrors and their degeneration
resistors interleaved, C_Z halves and the ZP-ZN cap (review R-10) under the Z block, the current
limiters of M15/M16 beside the output pairs' cascodes, ties under every row. 112.6 x 287.2 um
(104.5 x 287.2 before the ZP-ZN cap).
Figures the script prints (CI-2 and CI-3 builds; the same in CI-13's build): largest distance from N+ outside an n-well to a
substrate tie 7.20 um (LU.b allows 20 um); narrowest space beside a wide line: Metal1 4.63 um
(0.22 required), Metal5 0.90 um (0.24), Metal5 with width and run over 10 um 3.00 um (0.6);
Metal2 to Metal4 and TopMetal2 have no wide line with a neighbour within 5 um. Extracted
wiring (the sum of the wire capacitors of signoff's extracted netlist, CI-3): 1633 fF in all;
ZP 41, ZN 38, DP and DN 30, W 48, GP2 36, X 18 fF.
- DAC (layout/dac.py, design note, Layout of the DAC): the reference, IDAC1 and IDAC2 in one
  common-centroid array with their cascodes and interleaved degeneration resistors, the steering
  pairs and drivers mirror-symmetric. 84.2 x 144.1 um (12,130 um2); largest distance from N+ to a
  substrate tie 3.20 um (LU.b, 20 um); no wide line with a neighbour within 5 um on any metal;
  zero DRC errors and an LVS match (signoff/dac.toml); isi of the DAC alone -0.25 / -0.10 /
  -0.28 fC at typical / slow / fast, extracted (signoff/dac.toml's row, bench dac_isi: `signoff
  run`, 2026-12-25, SIGNOFF PASS), and -0.18 / -0.45 / -0.13 fC with the bias cell's schematic
  (dac_char, `signoff sim`). Extracted wiring 625 fF in all; OUT1 / DUMP1 0.85 / 0.82 fF, GO1 /
  GD1 17.6 / 17.9 fF.

![DAC layout, drawn (make layout-plot)](plots/dac_layout.png)

- Comparator (layout/comparator.py, one axis of symmetry: input pair A B B A with dummies, the
  cross-coupled pairs and reset switches as mirror images, DP/DN and OP/ON swapping tracks at
  the axis): 20.64 x 47.39 um, 978 um2; largest distance from N+ outside an n-well to a
  substrate tie 4.40 um (LU.b allows 20 um); no wide line on Metal1 to Metal5 or TopMetal2 has a
  neighbour within 5 um. Extracted wiring (`make comparator-caps`, c0160de): OP 15.59 / ON 15.53
  fF (+0.057 fF), DP 9.60 / DN 9.56 fF (+0.041 fF). signoff/comparator.toml: zero DRC errors, LVS
  match, offset of the comparator alone 1.02 / 0.34 / 1.55 mV extracted (0.37 / -0.46 / 1.17
  schematic; typical / slow / fast; row within +-5 mV), SIGNOFF PASS on the tree of f509cfa.
  With its wiring the decision takes 2.2 to 2.3 ns (1.2 on the schematic).

![comparator layout, drawn (make layout-plot)](plots/comparator_layout.png)

## Not met

- X sits 0.16 to 0.18 V below Y (review R-2 asks 20 mV); the dumps follow X.
- sndr_stretch (76 dB, gates nothing): 75.75 / 75.73 / 75.36 dB at slow / typical / fast
  (model, CI-17, one seeded record a corner): missed at every corner. CI-15, with the DAC and the
  comparator as schematics, gave 76.54 / 76.17 / 75.17; with the DAC and the comparator drawn the
  model's comparator decides in 2.2 ns (1.2) and kicks 4.7 fC onto VCM (1.0), its DAC carries
  -0.18 fC of isi (+0.27) and its noise is the same to 0.001 nA; how much of the -0.8 / -0.4 /
  +0.2 dB is these figures and how much the record's own spread was not traced. At fast the model
  follows its input-referred noise (0.259 nA, .noise); 76 dB there needs about 0.225 nA.
- Whole-modulator transients take 790 to 930 s each on the extracted COA, DAC and comparator
  with eight at once (CI-17; aim 3 minutes) since review R-15's step controls, which carry every
  run through; CI took 42 minutes (2541 s) on 8 cores.
- At ff with slow passives (a crossing outside the locked corners; COA, DAC and comparator
  extracted) the DAC's inter-symbol error is -1.23 fC against the project's 0.78 fC and the
  model's SNDR 72.8 dB, the lowest of the range (72.8 to 75.7 dB at the five crossings); there
  the Z mirrors MZP2 and MZN2 sit 36 and 21 mV out of saturation. At ss, 3.135 V, 70 C the
  COA's UGF is 14.8 MHz against the 15 MHz aim at the crossings (doc/crossings.md, the run of
  f32ef8a, every run through).
- Every open item stands on the pending list (signoff/pending).
