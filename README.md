# PPG photodiode channel, IHP SG13G2

The photodiode channel of a wearable heart-rate (PPG) chip, as transistor-level IP on the
IHP SG13G2 kit: a current-input, second-order, continuous-time delta-sigma modulator (0 to
8 uA full scale, 5.12 MHz clock, 20 kHz band, 70 dB SNDR aimed) on one 3.3 V supply, whose
two integrators use the current operational amplifier (COA) of Awad and Soliman adapted to
a single supply, followed by a sinc3 decimator by 128 on the kit's standard cells (1.2 V).

State: every block of the specification is built. The analog blocks are kit transistors;
the COA, the DAC and the comparator are drawn (layout/coa.py, layout/dac.py,
layout/comparator.py), pass the kit's DRC and LVS through signoff, and every sign-off bench
that holds them simulates their extracted netlists (the bias cell and the level shifters are
schematics); the real-number model carries the SNDR rows; the decimator goes through the
kit's stock OpenROAD flow. The four sign-off configurations give SIGNOFF PASS in CI (CI-17,
CI-19 and CI-20, below). What is still open stands on the pending list (signoff/pending), which CI prints
first: the project's own aims and review findings not met yet (the X-Y offset, three figures at
the crossings, one transient's time, the 76 dB stretch aim) and the parts not built yet (the
layouts of the bias cell, the level shifters and the channel's top level; the modes).

## Block diagram

```
 photodiode: Ipd || Cpd 20 pF, anode at VSS
   |
   IN --[Rs 47k]-- X1 ---+---[C1 10p]--+ N1 --[R2 88k]--- X2 ---+---[C2 2p]---+ N2 --> comparator INN
                         |             |                        |  [RD2 47k]  |     VCM -> comparator INP
                    COA1 X   Y=VCM  OUTN                   COA2 X  to VRET    OUTN
                         |   OUTP -[150k]-> VRET                |  OUTP -[150k]-> VRET
   dac OUT1 (0 / 8 uA) --+               dac OUT2 (-/+ 2 uA) -----+
   dac DUMP1, DUMP2 -> VRET;   D, DB <- comparator's SR latch (3.3 V)

   CLK 3.3 V -> comparator (StrongARM + NOR SR latch) -> Q, QB -> dac D, DB
                                           Q -> level_shifter -> DOUT (1.2 V)
   CLK -> level_shifter -> CLKL (1.2 V);   DOUT, CLKL -> decimator (rtl/decimator.sv) -> data[21:0], valid
   IREF (8 uA sunk by the user) -> bias: VBN VBNC VBP VBPC, VCM from VSS, VRET at the COAs' X level
```

Loop: CIFB, NRZ, one-bit. The error current D x 8 uA - Ipd into X1 is integrated on C1; R2
turns N1 into a current into X2, where the DAC's second output (-/+ 2 uA) sets the loop's
zero at 2.25 clock periods; C2 integrates and the comparator decides on N2 against VCM.
Blocks, one subcircuit a file: analog/bias.sp, coa.sp, dac.sp, comparator.sp,
level_shifter.sp, and analog/modulator.sp above them; rtl/decimator.sv (sinc3 by 128,
unsigned words 0 to 2^21, 2^20 at 4 uA); model/ppg_channel_model.sv (the real-number model);
layout/coa.py, layout/dac.py and layout/comparator.py (the drawn blocks; layout/kit.py holds
what they share). Sizes come from sizing/ (gm/ID tables made at build time);
the design note (doc/design-note.md) gives the reasons, doc/datasheet.md the figures.

## Results

"CI-17" is `.ci/run` on a clean clone of commit ca4c2e6 with an empty HOME and the shared lock
beside it (2026-12-25, 2541 s): signoff/coa.toml, signoff/comparator.toml and signoff/dac.toml
gave SIGNOFF PASS (lock, DRC, LVS, extraction and each block's row on its extracted netlist; the
COA's layout fault caught), and signoff/ppg_adc.toml gave SIGNOFF PASS: every one of its 21 rows
met (the stretch row sndr_stretch, which gates nothing, missed at every corner), all four planted
faults caught, every whole-modulator run through. New since CI-15 (8b1af0e): the DAC and the
comparator drawn and extracted (layout/dac.py, layout/comparator.py; the DAC's reference leg moved
in from the bias cell, design note, Matching plan of the DAC), every channel row on the three
extracted blocks, the blocks' own rows (isi of the DAC alone, the comparator's offset), and
model/blocks.py's reading of ngspice's DC ladder (design failures). CI-16 (55fa62e, the same
circuits) gave the same figures in every row, in 3646 s with the four configurations in turn;
CI-17 runs them side by side and the model's block decks on two workers. CI-18: `.ci/run` in a
fresh clone of 86cc213 with an empty HOME and no shared lock beside it (so the lock check had no
lock to compare: N/A; `signoff lock` in the work tree: LOCK PASS) after changes that keep the
behaviour (one copy of the DAC benches' pattern and measurements, the layout scripts on kit's
track, drop and column, the same GDS polygon for polygon): rc 0, SIGNOFF PASS for all four,
every figure equal to CI-17's, 3190 s (the channel's rows 2828 s against 2182 s; not traced).
The project's CI on 64bf4c4 then stopped both planted DAC faults at their build: the kit's
PCell library races when two layout builds run at once (design failures; layout/kit.py now
gives each build a temporary folder of its own). CI-19 (10f1d26) and CI-20 (ddcbd01, which
also prints the pending list first): `.ci/run` on a clean clone with an empty HOME and the
shared lock beside it, rc 0, SIGNOFF PASS for all four configurations (lock PASS, 21 of 21
rows, faults 4 of 4), every figure equal to CI-17's, in 2326 s and 2391 s.
CI-21: `.ci/run` in a fresh clone of 590f586 (a mktemp folder, empty HOME, no shared lock
beside it, so the lock check was N/A; `signoff lock` in the work tree: LOCK PASS) after
measure/sweeps.py learned to name every extracted cell: rc 0, SIGNOFF PASS for all four, 21 of
21 rows, faults 4 of 4, every figure equal to CI-20's, 2367 s.

"from" names what each row simulates. "COA, DAC, comparator extracted": the drawn blocks'
extracted netlists (capacitance only) wherever the row's bench holds them, with the bias cell
and the level shifters as schematics (junction areas, no layout yet) and the wire loads between
blocks estimated until the channel's top level is drawn; signoff's table says "schematic" for
these rows because two of their cells are not drawn. "model": the real-number model with the
corner's block figures, themselves simulated on the same netlists.

| row | limit | figure (slow / typical / fast) | from | run |
|---|---|---|---|---|
| density_typical | +-0.02 | 0.0000, +0.0039, 0.0000 at 2, 4 and 6 uA (typical) | COA, DAC, comparator extracted | CI-17, modulator |
| density | +-0.02 | slow 0.0000 at 2, 4, 6 uA; typical as above; fast 0.0000 at each | COA, DAC, comparator extracted | CI-17, modulator |
| startup | +-0.02 | +0.0039 / -0.0039 / 0.0000 | COA, DAC, comparator extracted | CI-17, startup |
| coa_gain | >= 70 dB at slow | 103.4 dB | COA extracted (coa_ac: the COA alone) | CI-17, coa_ac |
| coa_ugf | >= 15 MHz at slow | 17.53 MHz | COA extracted | CI-17, coa_ac (signoff/coa.toml and signoff/ppg_adc.toml) |
| coa_ugf_corners (project row, R-12) | >= 15 MHz at every corner | 17.53 / 17.25 / 16.39 MHz | COA extracted | CI-17, coa_ac |
| coa_pm | >= 55 deg | 61.9 / 63.9 / 65.0 deg (no output current) | COA, DAC, comparator extracted | CI-17, coa_loop |
| coa_pm_load (project row, R-10) | >= 55 deg at every corner | 60.3 / 62.4 / 63.7 deg (worst of both integrators over -8, -4, +4, +8 uA) | COA, DAC, comparator extracted | CI-17, coa_loop_load |
| noise | <= 0.3 nA | 0.206 / 0.229 / 0.259 nA | COA, DAC, comparator extracted, .noise estimate | CI-17, noise |
| offset | within +-300 nA (typical, 30 seeds) | 71.0 nA (abs(mean) + 3 sigma: -71.0 and +62.5) | schematic mismatch | CI-17, offset |
| power | <= 1.6 mW at typical | 0.875 mW in all (analog 0.815, decimator logic 0.059; VDDL 0.46 uW) | COA, DAC, comparator extracted | CI-17, power |
| sndr | >= 70 dB | 75.75 / 75.73 / 75.36 dB | model (block figures: COA, DAC, comparator extracted) | CI-17, model_sndr |
| sndr_stretch | >= 76 dB (gates nothing) | 75.75 / 75.73 / 75.36 dB: missed at every corner | model | CI-17, model_sndr |
| agreement | +-0.02 | 0.000 / 0.000 / 0.000 | model and COA, DAC, comparator extracted | CI-17, agreement |
| decimator_bench | 0 failures | 0 | RTL around the model | CI-17, decimator_tb |
| decimator_reset | 0 unknowns | 0 | RTL, Icarus | CI-17, decimator_reset |
| decimator_release (project row) | 0 | 0 of 24 releases (review R-14) | RTL, Icarus | CI-17, decimator_reset |
| decimator_setup / hold | >= 0 ns | 57.25 / 0.115 ns (worst of slow and fast) | routed, stock ORFS flow | CI-17, decimator_flow |
| decimator_route | 0 | 0 | routed | CI-17, decimator_flow |
| isi (project row) | within +-0.78 fC | -0.45 / -0.18 / -0.13 fC | DAC extracted, bias cell schematic | CI-17, dac_char |
| psr (project row) | <= 0.1 uA/V | 0.045 / 0.039 / 0.037 uA/V | COA, DAC, comparator extracted | CI-17, psr |
| isi of the DAC alone (signoff/dac.toml, project row) | within +-0.78 fC | -0.10 / -0.25 / -0.28 fC | DAC extracted (bench-made bias lines) | CI-17, dac_isi |
| comparator_offset (signoff/comparator.toml, project row) | within +-5 mV | 0.34 / 1.02 / 1.55 mV | comparator extracted (bench-made VCM) | CI-17, comparator_offset |

Figures that were run outside CI: the clock-edge sweep (doc/sweeps.md: 12 of 12 runs through
at 1, 3 and 5 ns, density_err within +-0.0039, commit f3c1df2), the photodiode-capacitance and
start-up sweeps (doc/sweeps.md, before review R-15's step controls), the crossing corners
(doc/crossings.md, the run of f32ef8a with the COA, DAC and comparator extracted: every run
through; model SNDR 72.8 to 75.7 dB; the DAC's isi misses at ff with slow passives), overload (design note: N1 within
0.52 / 0.56 / 0.44 V, recovery_err 0, VRET within 40 mV), the clock cluster and the Newton
trace (design failures), the model's long records (model/records.md).

CI time (DR-12): CI-20 took 40 minutes (2391 s) on 8 cores (the channel's rows 2050 s, its
planted faults 304 s). CI-17 took 42 minutes (2541 s): the channel's rows 2182 s, its
planted faults 321 s, the three blocks' configurations beside them (CI-16, in turn: 3646 s;
CI-15: 2562 s; CI-14: 3094 s). Review R-15's step controls about double a whole-modulator
transient: 790 to 930 s each in CI-17 with eight at once (run deck written to log written), 900
to 985 s in CI-15, against 458 to 514 s in CI-8. The
3-minute aim of DR-12 for one transient stays on the pending list (transient_time).


## Commands

The project needs these tools on the machine: ngspice, python3, make, Icarus Verilog,
Verilator (the real-number model), Yosys, OpenROAD with OpenSTA and the ORFS flow ($FLOW_HOME), the kit's Python with KLayout's
module ($PYTHON_EXE, for the layout), and `signoff`, the project's sign-off tool (installed
with the machine, not part of this repository). Only a
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that all
that failed stands on the pending list (signoff/pending).

Set up, and run the main job (the whole modulator at 4 uA, typical corner: its density
and a plot of the bitstream and integrator states in build/plots/modulator_4u.png):

    make setup
    make demo

`make setup` checks the tools (`make tools`: the programs above, $PDK_ROOT holding
ihp-sg13g2, KLayout's module in the kit's Python $PYTHON_EXE, default /opt/eda/bin/python3)
and installs the Python packages a user needs: those of requirements.txt (numpy, scipy,
matplotlib, pytest, gdstk) into python3, and gdstk into the kit's Python, which draws the
COA, the DAC and the comparator. `make demo` simulates their extracted netlists, so it builds
their GDS first (`make layout`: layout/coa.py, layout/dac.py, layout/comparator.py; seconds);
with the COA alone drawn, the run took 469 s on one core in a fresh clone with an empty HOME
(density 0.496094 at 4 uA) before review R-15's step controls, which about doubled the time
of a whole-modulator run (15 to 22 minutes beside six other simulations).

The test command (the Python tests, then `signoff run` on every configuration in signoff/):

    make test

`.ci/run` does what a user does: it installs the Debian packages it uses if they are missing
(make, ngspice, Icarus Verilog, Verilator, Yosys), runs `make setup` and `make test`, and
prints its own time. `make signoff` runs the four configurations side by side, each into
build/signoff-logs/, and prints their reports in turn. Every target that simulates the drawn
blocks (demo, plots, signoff and the design-time runs below marked extracted) builds their GDS
first; the GDS waits for gdstk in the kit's Python. The design-time runs below marked "extracted
COA" were recorded while the COA alone was drawn; they now simulate the DAC and the comparator
extracted too.

Design-time targets (records too long for CI, their results in the documents; two
simulations at a time, one ngspice thread each):

| target | what it runs | result | time |
|---|---|---|---|
| `make overload` | benches/overload.sp (dev/channel.toml, schematic): 12 uA, the range's edges, the clock stopped; three corners | build/sweeps/overload.md (figures in the design note) | about 6 min a run |
| `make sweeps` | `make edge-sweep`, `make cpd-sweep`, `make startup-times` (extracted COA), then `make sweeps-doc` | doc/sweeps.md | 33 runs of 6 to 12 min |
| `make crossings` | the blocks' benches, the model's SNDR and the modulator at the five crossings (COA, DAC and comparator extracted), then `make crossings-table` | doc/crossings.md | about 35 min (`CROSS_SIM="signoff sim dev/crossings.toml -j 6"`) |
| `make model-figures`, `make model-records` | model_sndr at three corners (block figures from the extracted COA, about 2 min each), then the model's long records | model/records.md | tens of minutes |
| `make model-plots` | the model's SNDR against level and spectrum (after model-records) | doc/plots/ | seconds after the records |
| `make datasheet-plots` | `make coa-gain-phase-plot` and `make input-noise-plot` (extracted COA) | doc/plots/ | under a minute |
| `make clock-cluster` | benches/clock_cluster.sp (dev/comparator.toml, schematic): the comparator, level shifters and supplies alone, three corners, 3 and 5 ns clock edges, three triangles on INN (review R-15) | build/clock_cluster/sim.log (figures in the design failures) | 18 runs of 1 to 10 min |
| `make newton-trace` | that deck at fast, 5 ns, +-10 mV under dev/newton_trap/osditrap.c, at reltol 1e-3 and 1e-4: where a run stops and how many model evaluations see a node beyond +-5 V | printed | about 3 min |
| `make layout-plot` | the three drawn blocks' layouts | doc/plots/coa_layout.png, dac_layout.png, comparator_layout.png | seconds |
| `make comparator-caps` | the comparator's extracted wiring on OP, ON, DP and DN (measure/netcaps.py) | printed | seconds |
| `make plots` | `make demo`, its plot copied | doc/plots/modulator_4u.png | as demo |

Shorter ones: `make gmid` and `make sizing` (the gm/ID tables and every block's sizes),
`make pytest`, `make model-test`, and the decimator's `make decimator-tb`, `make
decimator-reset`, `make decimator-flow` (a few minutes) and `make decimator-power BITS=file`.

![bitstream and integrator states at 4 uA, typical](doc/plots/modulator_4u.png)

The plot is generated by measure/plot_modulator.py from the modulator bench (typical, 4 uA,
extracted COA) by `make plots`; this one by `make plots` in a fresh clone of e8b5f5e (611 s,
density 0.496094; the plot before it was from a run before the decks' start-up aids of F-3).

## Documents

- doc/datasheet.md: the datasheet (pins, operating conditions, results over corners, curves).
- doc/design-note.md: the design note (from the paper's COA to one 3.3 V supply, the stack
  table, the loop, the blocks, the layout and the model, sizes and their reasons).
- doc/design_review.rst: the review table (every review finding, its fix and its run).
- doc/design-failures.md: each design failure, its cause and its fix.
- doc/sweeps.md, doc/crossings.md, model/records.md: recorded runs outside CI.
- signoff/pending: every row or part not met yet, with its figure and reason.
