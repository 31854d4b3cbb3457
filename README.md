# PPG photodiode channel, IHP SG13G2

The photodiode channel of a wearable heart-rate (PPG) chip, as transistor-level IP on the
IHP SG13G2 kit: a current-input, second-order, continuous-time delta-sigma modulator (0 to
8 uA full scale, 5.12 MHz clock, 20 kHz band, 70 dB SNDR aimed) on one 3.3 V supply, whose
two integrators use the current operational amplifier (COA) of Awad and Soliman adapted to
a single supply, followed by a sinc3 decimator by 128 on the kit's standard cells (1.2 V).

State: every block of the specification is built. The analog blocks are kit transistors;
the COA is drawn (layout/coa.py), passes the kit's DRC and LVS through signoff, and every
sign-off bench simulates its extracted netlist; the real-number model carries the SNDR rows;
the decimator goes through the kit's stock OpenROAD flow. Both sign-off configurations give
SIGNOFF PASS in CI (CI-11, below). What is still open, the project's own aims and review
findings not built yet (the COA's margin under load and its UGF at every corner, overload
swing, the X-Y offset, the crossings, one transient's time), stands on the pending list
(signoff/pending).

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

"CI-11" is `.ci/run` on a clean clone of commit 288905f with an empty HOME and the shared lock
beside it (2026-12-25, 2535 s): signoff/coa.toml gave SIGNOFF PASS (lock, DRC, LVS,
extraction, coa_ugf on the extracted COA, the layout fault caught) and signoff/ppg_adc.toml
gave SIGNOFF PASS: every one of its 19 rows met (the stretch row sndr_stretch, which gates
nothing, missed at each corner), all four planted faults caught, and every whole-modulator run
went through. That is new since CI-8 (6d8e66a), where the start-up run at slow and the power run
at typical stopped with "timestep too small": review R-15 traced the stops to the comparator's
latch (a step longer than its regeneration, a Newton iterate with no voltage limiting in the
kit's PSP models, and ngspice retrying from it) and cured them with reltol 1e-4 and a
breakpoint 0.3 ns before each clock edge (design note, Loop); cshunt, which loaded every node,
is gone (review R-11). Other changes since CI-8: the comparator's bench drives INP from the bias
cell's VCM and the model carries kickback, RD2, each output's swing limits and the full .noise
total (reviews R-13, R-17; sndr about 0.6 dB lower, mostly one noise seed's scatter and the
noise's 5% scale), and the decimator has a reset synchroniser (R-14). Commits after 288905f
change documents only.
"extracted": the COA's extracted netlist, the other blocks as schematics (with junction areas
and estimated wire loads; the sign-off's table says "schematic" for these rows because the DAC,
comparator, bias and level shifters are not drawn yet); "model": the real-number model with
the corner's block figures.

| row | limit | figure (slow / typical / fast) | from | run |
|---|---|---|---|---|
| density_typical | +-0.02 | +0.0039 at 2 and 4 uA, 0.0000 at 6 uA (typical) | extracted | CI-11, modulator |
| density | +-0.02 | slow 0.0000, -0.0039, +0.0039 at 2, 4, 6 uA; typical as above; fast 0.0000 at each | extracted | CI-11, modulator |
| startup | +-0.02 | 0.0000 / 0.0000 / 0.0000 | extracted | CI-11, startup |
| coa_gain | >= 70 dB at slow | 103.4 dB | extracted | CI-11, coa_ac |
| coa_ugf | >= 15 MHz at slow | 16.24 MHz (typical 15.83, fast 14.93 in CI-8; R-12 open) | extracted | CI-11, coa_ac (both configurations) |
| coa_pm | >= 55 deg | 58.8 / 61.0 / 62.6 deg (no output current; R-10 open) | extracted | CI-11, coa_loop |
| noise | <= 0.3 nA | 0.205 / 0.228 / 0.259 nA | extracted, .noise estimate | CI-11, noise |
| offset | within +-300 nA (typical, 30 seeds) | 52.3 nA (abs(mean) + 3 sigma) | schematic mismatch | CI-11, offset |
| power | <= 1.6 mW at typical | 0.681 mW in all (analog 0.621, decimator logic 0.059; VDDL 0.47 uW, clock 0.05 uW) | extracted | CI-11, power |
| sndr | >= 70 dB | 75.84 / 75.92 / 75.30 dB | model | CI-11, model_sndr |
| sndr_stretch | >= 76 dB (gates nothing) | 75.84 / 75.92 / 75.30 dB: missed at each corner | model | CI-11, model_sndr |
| agreement | +-0.02 | -0.0039 / 0.000 / 0.000 | model and extracted | CI-11, agreement |
| decimator_bench | 0 failures | 0 | RTL around the model | CI-11, decimator_tb |
| decimator_reset | 0 unknowns | 0 | RTL, Icarus | CI-11, decimator_reset |
| decimator_release (project row) | 0 | 0 of 24 releases (review R-14) | RTL, Icarus | CI-11, decimator_reset |
| decimator_setup / hold | >= 0 ns | 57.25 / 0.115 ns (worst of slow and fast) | routed, stock ORFS flow | CI-11, decimator_flow |
| decimator_route | 0 | 0 | routed | CI-11, decimator_flow |
| isi (project row) | within +-0.78 fC | -0.41 / -0.11 / +0.09 fC | schematic DAC | CI-11, dac_char |
| psr (project row) | <= 0.1 uA/V | 0.048 / 0.043 / 0.042 uA/V | extracted | CI-11, psr |

Figures that were run outside CI: the clock-edge sweep (doc/sweeps.md: 12 of 12 runs through
at 1, 3 and 5 ns, density_err within +-0.0039, commit f3c1df2), the photodiode-capacitance and
start-up sweeps and the crossing corners (doc/sweeps.md, doc/crossings.md; before review R-15's
step controls), overload (design note), the clock cluster and the Newton trace (design
failures), the model's long records (model/records.md).

CI time (DR-12): CI-11 took 42 minutes (2535 s) on 8 cores: the sign-off's rows 2161 s, the
planted faults 310 s. Review R-15's step controls about double a whole-modulator transient:
795 to 958 s each in CI-11 with eight at once (from queueing to the end), against 458 to 514 s
in CI-8 (1519 s in all, rows 1295 s). The 3-minute aim of DR-12 for one transient stays on the
pending list (transient_time).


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
