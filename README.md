# PPG photodiode channel, IHP SG13G2

The photodiode channel of a wearable heart-rate (PPG) chip, as transistor-level IP on the
IHP SG13G2 kit: a current-input, second-order, continuous-time delta-sigma modulator (0 to
8 uA full scale, 5.12 MHz clock, 20 kHz band, 70 dB SNDR aimed) on one 3.3 V supply, whose
two integrators use the current operational amplifier (COA) of Awad and Soliman adapted to
a single supply, followed by a sinc3 decimator by 128 on the kit's standard cells (1.2 V).

State: every block of the specification is built. The analog blocks are kit transistors;
the COA is drawn (layout/coa.py), passes the kit's DRC and LVS through signoff, and every
sign-off bench simulates its extracted netlist; the real-number model carries the SNDR rows;
the decimator goes through the kit's stock OpenROAD flow. What is still open stands on the
pending list (signoff/pending) and in the table below.

## Block diagram

```
 photodiode: Ipd || Cpd 20 pF, anode at VSS
   |
   IN --[Rs 47k]-- X1 ---+---[C1 5p]---+ N1 --[R2 176k]-- X2 ---+---[C2 2p]---+ N2 --> comparator INN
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
layout/coa.py (the COA's layout). Sizes come from sizing/ (gm/ID tables made at build time);
the design note (doc/design-note.md) gives the reasons, doc/datasheet.md the figures.

## Results

"CI-8" is `.ci/run` on a clean clone of commit 6d8e66a with an empty HOME and a copy of the
shared lock beside it (2026-12-24, 1519 s): signoff/coa.toml gave SIGNOFF PASS (lock, DRC, LVS,
extraction, coa_ugf on the extracted COA, the layout fault caught); signoff/ppg_adc.toml gave
SIGNOFF OPEN: 16 of 18 rows met, all four planted faults caught, and two whole-modulator runs
stopped with "timestep too small" (start-up at slow, 41.54 us; the power run at typical,
20.41 us), both on the pending list. Every row's figure is the same as in CI-6 (a clean clone
of a02f12e, 2172 s), which stopped at the same two times, as did CI-3 (721bdf3) and CI-5
(6506055); CI-8 differs from CI-6 in the model's simulator (Verilator, the same bits) and in
circuit fault 1 (C_Z's ZN half drawn at the bypass caps' size, caught by coa_ugf, in place of
the comparator's swapped inputs). The stops are the simulator's (design note, Loop: a diverged
Newton iterate, then NaN on every retry in ngspice's OSDI interface); the same decks with
another print step run through. Commits after 6d8e66a change documents and the pending
list's words only.
"extracted": the COA's extracted netlist, the other blocks as schematics (with junction areas
and estimated wire loads); "model": the real-number model with the corner's block figures.

| row | limit | figure (slow / typical / fast) | from | run |
|---|---|---|---|---|
| density_typical | +-0.02 | 0.0000 at 2 and 6 uA, -0.0039 at 4 uA (typical) | extracted | CI-8, modulator |
| density | +-0.02 | slow 0.0000, 0.0000, +0.0039 at 2, 4, 6 uA; typical as above; fast 0.0000 at each | extracted | CI-8, modulator |
| startup | +-0.02 | slow: stopped at 41.54 us (pending; by hand +0.0039) / +0.0039 / 0.0000 | extracted | CI-8, startup |
| coa_gain | >= 70 dB at slow | 103.4 dB (typical 97.7, fast 85.6) | extracted | CI-8, coa_ac (model_sndr's runs at typical and fast) |
| coa_ugf | >= 15 MHz at slow | 16.24 MHz (typical 15.83, fast 14.93) | extracted | CI-8, coa_ac (both configurations) |
| coa_pm | >= 55 deg | 58.8 / 61.0 / 62.6 deg | extracted | CI-8, coa_loop |
| noise | <= 0.3 nA | 0.205 / 0.228 / 0.259 nA | extracted, .noise estimate | CI-8, noise |
| offset | within +-300 nA (typical, 30 seeds) | 52.3 nA (abs(mean) + 3 sigma) | schematic mismatch | CI-8, offset |
| power | <= 1.6 mW at typical | stopped at 20.41 us (numerical, pending); the same deck with a 0.1 ns print step: 0.686 mW in all (analog 0.627, logic 0.059; `signoff sim` of a rerun inside the bench, not kept) | extracted | CI-8, power |
| sndr | >= 70 dB | 76.47 / 76.51 / 75.69 dB | model | CI-8, model_sndr |
| sndr_stretch | >= 76 dB (gates nothing) | 76.47 / 76.51 / 75.69 dB: missed at fast | model | CI-8, model_sndr |
| agreement | +-0.02 | -0.0039 / 0.000 / 0.000 | model and extracted | CI-8, agreement |
| decimator_bench | 0 failures | 0 | RTL around the model | CI-8, decimator_tb |
| decimator_reset | 0 unknowns | 0 | RTL, Icarus | CI-8, decimator_reset |
| decimator_release (project row) | 0 | 0 of 24 releases (review R-14, reset synchroniser) | RTL, Icarus | `signoff sim` decimator_reset, branch reset |
| decimator_setup / hold | >= 0 ns | 57.25 / 0.115 ns (worst of slow and fast) | routed, stock ORFS flow | CI-8, decimator_flow |
| decimator_route | 0 | 0 | routed | CI-8, decimator_flow |
| isi (project row) | within +-0.78 fC | -0.41 / -0.11 / +0.09 fC | schematic DAC | CI-8, dac_char |
| psr (project row) | <= 0.1 uA/V | 0.048 / 0.043 / 0.042 uA/V | extracted | CI-8, psr |

Since CI-8 (branch model, reviews R-13 and R-17; `signoff sim` one corner at a time, not yet
in CI): the comparator's bench drives INP from the bias cell's VCM and the model carries its
kickback, RD2, each output's swing limits and the .noise total in full (model/README.md).
sndr 75.84 / 75.92 / 75.30 dB (model; met, 70 dB; sndr_stretch missed at each corner, where
the noise's scale costs about 0.2 dB and one noise seed scatters by 0.5 dB), agreement
-0.0039 / 0.000 / 0.000 (model and extracted), as in CI-8.

Figures that were run outside CI: the crossing corners (doc/crossings.md), the sweeps of clock
edge, photodiode capacitance and start-up time (doc/sweeps.md), overload (design note), the
model's long records (model/records.md).

CI time (DR-12): CI-8 took 25 minutes (1519 s) on 8 cores: signoff/coa.toml about 20 s, the
sign-off's rows 1295 s, the planted faults 182 s. CI-9 (`.ci/run` on a clean clone of 6e96f5e,
which changes documents only, with an empty HOME and the shared lock beside it) gave the same
verdicts and every figure of CI-8 in 29 minutes (1736 s: rows 1463 s, faults 231 s): every
simulation ran slower on the machine that hour (the agreement runs' whole-modulator
transients 554 to 589 s against 448 to 461 s in CI-8, the same decks), so CI's time on 8 cores
spreads by about 15% with the machine's load. CI-10 (`.ci/run` in a fresh clone of 32bb34d,
where agreement's 320-bit model runs in Icarus, the same bits; empty HOME, no shared lock
beside it, so the lock check was not applicable) gave the same verdicts and every figure in
24 minutes (1461 s: rows 1247 s, faults 170 s). The rows wait for the last agreement run,
which the sign-off starts only once the runs of the rows before it have started; the faults
wait for the DAC fault's three model_sndr runs (each fault gets two cores). Before circuit
fault 1 became a short bench and the model moved to Verilator, CI-6 took 36 minutes (2172 s:
rows 1462 s, faults 675 s, of which the comparator fault's two rounds of whole-modulator runs
took 672 s) and CI-7 (a fresh clone of 7ee7683, no shared lock beside it) 45 minutes (2728 s);
before KLU in coa_ac CI-5 took 42 minutes (2510 s) and CI-3 39; CI-2 took about 75 minutes
before KLU and cshunt 10 fF replaced chgtol 0.1 fC. A whole-modulator transient on the
extracted COA still takes 458 to 514 s with eight at once (CI-8's density runs), over the
3-minute aim of DR-12, which stands on the pending list (transient_time).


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
COA. `make demo` simulates the extracted COA, so it builds build/gds/coa.gds first (`make
layout`, layout/coa.py; a few seconds); the run took 469 s on one core in a fresh clone with an empty HOME
(density 0.496094 at 4 uA) before review R-15's step controls, which about doubled the time
of a whole-modulator run (15 to 22 minutes beside six other simulations).

The test command (the Python tests, then `signoff run` on every configuration in signoff/):

    make test

`.ci/run` does what a user does: it installs the Debian packages it uses if they are missing
(make, ngspice, Icarus Verilog, Verilator, Yosys), runs `make setup` and `make test`, and
prints its own time. Every target that simulates the extracted COA (demo, plots, signoff and
the design-time runs below marked extracted) builds its GDS first; the GDS waits for gdstk in
the kit's Python.

Design-time targets (records too long for CI, their results in the documents; two
simulations at a time, one ngspice thread each):

| target | what it runs | result | time |
|---|---|---|---|
| `make overload` | benches/overload.sp (dev/channel.toml, schematic): 12 uA, the range's edges, the clock stopped; three corners | build/sweeps/overload.md (figures in the design note) | about 6 min a run |
| `make sweeps` | `make edge-sweep`, `make cpd-sweep`, `make startup-times` (extracted COA), then `make sweeps-doc` | doc/sweeps.md | 33 runs of 6 to 12 min |
| `make crossings` | the blocks' benches and the modulator at the five crossings (extracted COA), then `make crossings-table` | doc/crossings.md | about 40 min |
| `make model-figures`, `make model-records` | model_sndr at three corners (block figures from the extracted COA, about 2 min each), then the model's long records | model/records.md | tens of minutes |
| `make model-plots` | the model's SNDR against level and spectrum (after model-records) | doc/plots/ | seconds after the records |
| `make datasheet-plots` | `make coa-gain-phase-plot` and `make input-noise-plot` (extracted COA) | doc/plots/ | under a minute |
| `make clock-cluster` | benches/clock_cluster.sp (dev/comparator.toml, schematic): the comparator, level shifters and supplies alone, three corners, 3 and 5 ns clock edges, three triangles on INN (review R-15) | build/clock_cluster/sim.log (figures in the design failures) | 18 runs of 1 to 10 min |
| `make newton-trace` | that deck at fast, 5 ns, +-10 mV under dev/newton_trap/osditrap.c, at reltol 1e-3 and 1e-4: where a run stops and how many model evaluations see a node beyond +-5 V | printed | about 3 min |
| `make layout-plot` | the COA's layout | doc/plots/coa_layout.png | seconds |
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
