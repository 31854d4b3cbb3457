# PPG photodiode channel, IHP SG13G2

The photodiode channel of a wearable heart-rate (PPG) chip, as transistor-level IP on the
IHP SG13G2 kit: a current-input, second-order, continuous-time delta-sigma modulator (0 to
8 uA full scale, 5.12 MHz clock, 20 kHz band, 70 dB SNDR aimed) on one 3.3 V supply, whose
two integrators use the current operational amplifier (COA) of Awad and Soliman adapted to
a single supply, followed by a sinc3 decimator by 128 on the kit's standard cells (1.2 V).

State (first cut, schematic): every analog block is built from the kit's devices and the
whole modulator turns 2, 4 and 6 uA into the right ones-density at the three corners it
has run; noise, the model, the decimator and the layout are not done (see the pending list,
signoff/pending, and the table below).

## Block diagram

```
 photodiode: Ipd || Cpd 20 pF, anode at VSS
   |
   IN --[Rs 47k]-- X1 ---+---[C1 5p]---+ N1 --[R2 176k]-- X2 ---+---[C2 2p]---+ N2 --> comparator INN
                         |             |                        |             |    VCM -> comparator INP
                    COA1 X   Y=VCM  OUTN                   COA2 X   Y=VCM  OUTN
                         |   OUTP -> VRET                       |   OUTP -> VRET
   dac OUT1 (0 / 8 uA) --+               dac OUT2 (-/+ 2 uA) -----+
   dac DUMP1, DUMP2 -> VRET;   D, DB <- comparator's SR latch (3.3 V)

   CLK 3.3 V -> comparator (StrongARM + NOR SR latch) -> Q, QB -> dac D, DB
                                           Q -> level_shifter -> DOUT (1.2 V)
   CLK -> level_shifter -> CLKL (1.2 V);   DOUT, CLKL -> decimator -> data[21:0], valid  (not built)
   IREF (8 uA sunk by the user) -> bias: VBN VBNC VBP VBPC, VCM = VDD/2, VRET follower
```

Loop: CIFB, NRZ, one-bit. The error current D x 8 uA - Ipd into X1 is integrated on C1; R2
turns N1 into a current into X2, where the DAC's second output (-/+ 2 uA) sets the loop's
zero at 2.25 clock periods; C2 integrates and the comparator decides on N2 against VCM.
Blocks, one subcircuit a file: analog/bias.sp, coa.sp, dac.sp, comparator.sp,
level_shifter.sp, and analog/modulator.sp above them. Sizes come from sizing/ (gm/ID
tables made at build time); the design note (doc/design-note.md) gives the reasons.

## Results

Every figure is from the schematic (kit devices with junction areas and estimated wire
loads); none is from an extracted layout, and there is no model yet. "run 2" is
`signoff run signoff/ppg_adc.toml -j 7` of 2026-12-23 (verdict SIGNOFF OPEN: all that
failed stands on the pending list). Later commits changed dac_char's inter-symbol measurement
(its figure below is from its own `signoff sim` run) and tidied the benches without moving
their figures (rerun at typical: the modulator at 4 uA and the offset's 30 seeds gave the
same numbers); the CI runs named below ran the benches as committed.

| row | limit | figure (slow / typical / fast) | from | run |
|---|---|---|---|---|
| density_typical | +-0.02 | -0.0039 worst of 2, 4, 6 uA (typical) | schematic | run 2, modulator |
| density | +-0.02 | -0.0039 worst of 2, 4, 6 uA at each corner (one bit in 256) | schematic | run 2, modulator |
| startup | +-0.02 | -0.0039 / 0.0000 / -0.0039 | schematic | run 2, startup |
| coa_gain | >= 70 dB at slow | 89.6 dB (typical 83.8, fast 71.1: coa_ac, design-time) | schematic | run 2, coa_ac |
| coa_ugf | >= 15 MHz at slow | 16.2 MHz (typical 15.2, fast 14.1: coa_ac, design-time) | schematic | run 2, coa_ac |
| coa_pm | >= 55 deg | 55.5 / 60.0 / 62.7 deg | schematic | run 2, coa_loop |
| noise | <= 0.3 nA | 0.60 / 0.72 / 0.84 nA: missed, pending | schematic, .noise estimate | run 2, noise |
| offset | within +-300 nA (typical, 30 seeds) | -280 nA (|mean| + 3 sigma) | schematic, mismatch | run 2, offset |
| power | <= 1.6 mW | analog 0.589 mW at 4 uA; no total until the decimator exists: pending | schematic | run 2, power |
| sndr, sndr_stretch | >= 70 dB (76 stretch) | no model yet: pending | - | - |
| agreement | +-0.02 | no model yet: pending | - | - |
| decimator rows | - | no decimator yet: pending | - | - |
| isi (own row) | within +-0.78 fC | -0.20 / -0.80 / -1.93 fC (1-clock pulse): missed, pending | schematic | dac_char, `signoff sim` after run 2 |

Whole-modulator transient times (DR-12, one ngspice thread each): run 2, 7 runs at once
on 8 cores: modulator 157 to 182 s, startup 167 to 184 s; CI on a clean clone (8 at once,
beside the longer dac_char): 178 to 212 s. The 3-minute aim is missed by up to 32 s in some
runs on a full machine (open, DR-12 in the review table, and on the pending list). The whole
`signoff run` took 438 s in run 2. `.ci/run` on a clean clone with an empty HOME printed
"CI time: 450 s" at commit e1fe1ca and "CI time: 410 s" at a150729 (transients 156 to 182
s there), both SIGNOFF OPEN, 2026-12-23.

## Commands

The project needs these tools on the machine: ngspice, python3, make, and `signoff`, the
project's sign-off tool (installed with the machine, not part of this repository). Only a
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
that failed stands on the pending list (signoff/pending).

Set up, and run the main job (the whole modulator at 4 uA, typical corner: its density
and a plot of the bitstream and integrator states in build/plots/modulator_4u.png):

    make setup
    make demo

The test command (the Python tests, then `signoff run` on every configuration in signoff/):

    make test

`.ci/run` installs what is missing and runs `make test`; it prints its own time.

![bitstream and integrator states at 4 uA, typical](doc/plots/modulator_4u.png)

The plot is generated by measure/plot_modulator.py from the modulator bench (schematic,
typical, 4 uA) by `make plots`.

## Documents

- doc/design-note.md: the design note (from the paper's COA to one 3.3 V supply, the
  stack table, sizes and their reasons).
- docs/review.md: the review table, DR-1 to DR-12.
- doc/design_review.rst: cases of the plan's second review that held.
- docs/design-failures.md: each design failure, its cause and its fix.
- signoff/pending: every row or part not met or not built yet, with its figure and reason.
