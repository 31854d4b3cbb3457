Design review table
===================

One table for every finding of the channel's reviews: the plan's review (DR-1 to DR-12), the
plan's second review (cases P-1 and P-2), the review of the first cut (R-1 to R-9), the
review of the whole channel (R-10 to R-18), and what the project's own runs found later (F-1
to F-14). Each row gives the failing case, its
severity, the fix (or why there is none) and the run that covers it, with its figure. "CI" is
the sign-off run of the committed design on a clean clone (`signoff run` of
signoff/ppg_adc.toml and signoff/coa.toml from `.ci/run`; figures in the README's table);
"`signoff sim`" a design-time run of one bench at one corner; figures say whether they come
from the schematic, the extracted COA or the model. Severity: high (a binding row or the
channel's function), medium (a margin, a budget or a bench that hid a fault), low (time,
documents).

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - id
     - failing case
     - severity
     - fix, or why none
     - run that covers it, and state
   * - DR-1
     - The paper's CCII+ does not fit between a mid-rail Y and a rail (slow, 0 C, 3.135 V).
     - high
     - Class AB X followers in one VGSn + VSGp loop; Monticelli-type floating class-AB
       transconductor; the offset-cancelling pair dropped (design note, COA).
     - coa_op at slow with Y at the bias cell's VCM (1.806 V): every stack device saturated,
       least margin 0.040 V (M13), translinear stack 2.256 V of 3.135 V (design note, stack
       table; `signoff sim`, schematic). Handled.
   * - DR-2
     - A series Rz in integrator 2's feedback puts a pole inside the crossover.
     - high
     - CIFB: the DAC's OUT2 (-/+2 uA) into X2 sets the zero; coa_loop prints the worse
       integrator with the comparator on N2.
     - coa_loop (CI, extracted COA), every corner: row coa_pm. Handled.
   * - DR-3
     - A slow DAC bias filter cannot settle in the start-up window.
     - high
     - No filter on the bias lines; degenerated DAC and reference; VCM filter tau 2.1 us.
     - startup (CI, every corner): row startup. Handled.
   * - DR-4
     - Noise, coa_loop and offset benches had no DC path round the integrators.
     - high
     - Bench servo below 1 Hz; noise, psr and offset refuse a figure unless N1 and N2 sit
       within 0.1 V of VCM.
     - noise, offset, psr (CI) print their operating points. Handled.
   * - DR-5
     - The density budget missed the reference shunt.
     - medium
     - IREF 8 uA with 1 Gohm; IDAC1 a 1:1 degenerated copy.
     - dac_char (CI): idac1_ua at every corner. Handled.
   * - DR-6
     - A class A X stage cannot meet noise, offset, X impedance and power.
     - high
     - Class AB X pair, Rs 47 kohm; then (R-1) the pair at 1.73 uA and a degenerated,
       bypassed Z copy.
     - noise and offset rows (CI). Handled; the plan's 3 to 5 uA X-pair current was lowered on
       purpose (design note, COA).
   * - DR-7
     - The range's edges and overload were not covered.
     - medium
     - Project bench overload (make overload): 0.1 and 7.9 uA, 12 uA then 4 uA, the clock
       stopped.
     - overload (dev/channel.toml, `signoff sim`, three corners, schematic): recovery within
       64 clocks (recovery_err 0 at typical). Integrator 2 rails at 0.1 and 7.9 uA (97.5% of
       full scale, beyond a second-order loop's stable state range); integrator 1 stays
       within 0.66 to 0.80 V of VCM there, against the plan's 0.6 V. Later (`make overload`,
       schematic, the tree of dd63e08, 2026-12-25): recovery_err 0 / 0 / +0.0078 (typical /
       slow / fast), integrator 1 within 0.85 / 0.87 / 0.83 V. Then C1 10 pF and R2 88 kohm
       (the same C1 R2; design note, Overload): `signoff sim dev/channel.toml overload`, three
       corners, schematic, 2026-12-25: integrator 1 within 0.52 / 0.56 / 0.44 V, recovery_err
       0 / 0 / 0, VRET 32 / 29 / 40 mV, supply 1.19 times at most. Handled; whole-channel rows
       with the new C1 and R2: CI-15.
   * - DR-8
     - Planted circuit fault 2 could not be caught by agreement.
     - medium
     - The DAC's 8 uA source at minimum length: caught by noise and, through the model's
       measured noise, by sndr.
     - [[fault]] entries in signoff/ppg_adc.toml (CI faults check).
   * - DR-9
     - The loop-delay budget left out the COAs' lags.
     - medium
     - Zero at 2.25 T; the model takes the COAs' gain and UGF from the corner's own runs.
     - model_sndr (CI, every corner): row sndr.
   * - DR-10
     - VRET as a class AB buffer was a feedback amplifier with no stability bench.
     - medium
     - VRET an open-loop PMOS follower, 20 uA class A; its gate chain now follows the X-stage
       replica (R-7). Its pull-up is 60 uA since dd63e08 (R-4's overload shift).
     - modulator (CI) prints vret_pp. Handled.
   * - DR-11
     - The SR latch can turn both steering switches off at once.
     - medium
     - Make-before-break NOR2 drivers; D drives the DUMP side.
     - dac_char (CI): overlap_ns and min_sum_frac at every corner. Handled.
   * - DR-12
     - CI time: about 25 whole-modulator transients.
     - low
     - One thread a run, reltol 1e-3, a 3 ns step limit, few saved nodes; faults aimed at short
       benches. On the extracted COA: KLU and cshunt 10 fF in place of chgtol 0.1 fC (half the
       time points, a third of the factor time).
     - CI's own time (README): CI-8 took 1519 s on 8 cores (CI-9 1736 s), inside the 30-minute aim, once circuit
       fault 1 moved to a short bench (coa_ugf) and the model to Verilator. Open: with the
       extracted COA a whole-modulator transient takes 458 to 514 s with eight at once (CI-8),
       over the 3-minute aim (pending: transient_time).
   * - P-1
     - The SNDR row cannot see the DAC's inter-symbol error (about -55 dB of second harmonic at
       the first budget).
     - high
     - dac_char measures the charge error of one rise plus one fall at the loop's voltages;
       the project's row isi holds it to 0.78 fC (0.0002 of full scale); the model adds it once
       per rise-and-fall pair.
     - dac_char (CI, every corner): row isi; model_sndr applies it. See R-3 and R-7.
   * - P-2
     - The decimator's number format was undefined; a signed reading wraps at full scale.
     - high
     - din counts as 0 or 1; data unsigned, 0 to 2^21, 4 uA at 2^20; decimator_tb drives
       all-zeros and all-ones streams.
     - decimator_tb (CI): row decimator_bench, failures 0. Handled.
   * - R-1
     - The Z copy set noise and offset: noise 0.72 nA at typical (0.84 fast) against 0.3; offset
       sigma 96 nA, another draw 303 nA.
     - high
     - Attempt 1 of 3 (design failures): 150 kohm degeneration bypassed by 1 pF above the band,
       X pair at 1.73 uA, C_Z 0.322 pF per half.
     - noise (CI, every corner) and offset (CI, 30 seeds; a second draw of 30 seeds in
       `signoff sim --seed`). Fixed.
   * - R-2
     - X sits 0.15 to 0.21 V below Y; R2 carries DC and the DAC's OUT1 and dump sit apart.
     - medium
     - The dumps now follow X (VRET from a replica of the X stage), within 10 mV of OUT1. X
       itself is not trimmed onto Y: it needs VSG(MPX) = VGS(MNB) across device types and
       corners; N1's mean sits 0.17 V below VCM, inside the output's range.
     - noise (CI) prints x1 and vret at every corner. Open in part (pending: coa_x_y_offset).
   * - R-3
     - The DAC's short pulses lost charge: isi -0.80 fC typical, -1.93 fC fast.
     - high
     - At the cause (R-7): the measurement held OUT1 away from the loop's level; with the dumps
       at X's level the error is small and positive.
     - dac_char (CI, every corner): row isi.
   * - R-4
     - VRET pulled by more than 1 V while an integrator is saturated.
     - medium
     - Each COA's OUTP returns to VRET through 150 kohm: a saturated OUTP draws at most about
       12 uA.
     - overload (`signoff sim`, schematic): VRET moved by 1305 mV before, 40 to 65 mV after
       (50 mV aim). Then VRET's pull-up from 20 to 60 uA with MV4 at MF's density (design
       failures, two attempts): 31 / 30 / 41 mV at typical / slow / fast (`make overload`,
       schematic, the tree of dd63e08, 2026-12-25), within the aim. Fixed; CI-14 (dd63e08)
       met every row with it.
   * - R-5
     - A whole-modulator deck aborted with slower clock edges (timestep too small at vdd).
     - medium
     - On-chip decoupling (20 pF on VDD, 5 pF on VDDL); the whole-modulator decks start near
       the loop's running state (.ic), not from the open loop's railed DC point.
     - sweeps (make edge-runs, extracted COA): 1, 3 and 5 ns edges at 4 uA at every corner
       and 6 uA at fast (doc/sweeps.md): 10 of 12 through; 5 ns at typical 4 uA and fast 6
       uA stopped numerically. After R-15's step controls (commit f3c1df2, 2026-12-25): 12 of
       12 through, density_err within +-0.0039. Fixed.
   * - R-6
     - Files spoke of who did the work; two review documents in two folders.
     - low
     - One doc/ folder, this one table; project files speak of the project only.
     - Read: doc/, analog/, benches/, dev/ headers. Handled.
   * - R-7
     - dac_char measured the DAC away from the loop's voltages (+9.2 fC typical, +21 fC fast
       at the loop's level).
     - high
     - VRET from the X-stage replica; dac_char holds OUT1 and OUT2 at the replica's X and
       refuses a figure unless the dumps are within 10 mV of OUT1.
     - dac_char (CI, every corner): dump_out1_mv and isi_fc.
   * - R-8
     - A saturated COA draws about 0.34 mA in its M15/M16 branch.
     - medium
     - A current limiter in series with each source of the pair: ML15 (PMOS 36/1 um on VPB)
       and ML16 (NMOS 20/1 um on VBN) saturate at about 30 uA, 1.6 times the largest in-loop
       peak of M15/M16 (18.4 uA, slow, 0.1 uA in) and in triode (14 mV) at standby; C_Z from
       0.322 to 0.231 pF per half gives back the fifth of the pair's gm that they take (one
       failed attempt without it, design failures). OUTP's share is capped by the 150 kohm
       return (R-4); the pair 19/20 copies W, which the limiters bound. Drawn (layout/coa.py).
     - overload (`signoff sim dev/channel.toml`, schematic): over full scale / clock stopped
       1.24 / 1.23 times the running current (183.5 uA) at typical, 1.22 / 1.18 at slow, 1.26 /
       1.25 at fast (aim 1.5), recovery_err 0 at each. coa_ac schematic: 17.40 MHz, 100.4 dB
       at slow; extracted: 16.24 MHz, 103.4 dB (signoff/coa.toml: SIGNOFF PASS, zero DRC
       errors, LVS match, layout fault caught). coa_loop extracted: 58.8 / 61.0 / 62.6 deg;
       noise extracted: 0.205 / 0.228 / 0.259 nA (slow / typical / fast). CI-3: coa_ugf
       16.24 MHz and coa_gain 103.4 dB at slow, coa_pm 58.8 / 61.0 / 62.6 deg, noise 0.205 /
       0.228 / 0.259 nA, all extracted. Fixed.
   * - R-9
     - VCM = VDD / 2 turned supply ripple into input current: 0.55 uA per volt at 10 kHz.
     - high
     - VCM from VSS: a unit copy of IREF into 206 kohm of rppd.
     - psr (CI, every corner): the project's row psr, at most 0.1 uA/V.
   * - R-10
     - The phase margin is measured only where the COA carries no output current: coa_loop's
       servos leave OUTN at zero, while in the loop OUTN carries up to +-8 uA (integrator 1)
       and about +-6 uA (integrator 2). With +6 uA sourced (extracted COA): slow 54.5 / 50.5
       deg, typical 54.0 / 51.0 deg (integrator 1 / 2); fast: no DC point.
     - high
     - The bench: benches/coa_loop_load.py, coa_loop's circuit with DC loads on each OUTN
       (integrator 1 -8, -4, +4, +8 uA; integrator 2 three quarters), reached by a DC sweep;
       the worst margin is the project's row coa_pm_load (at least 55 deg, every corner). The
       cause: sourcing starves MFN1, ZP and ZN part at the UGF (133 and 48 deg from X at +4 uA,
       15 MHz, schematic). The COA: 0.46 pF from ZP to ZN (XCZZ), the output pairs' standby up
       by 1.25 (replica stacks at 1.25 uA), MCPO 6.5 um long (design note, the COA under load;
       three attempts in the design failures).
     - coa_loop_load, extracted, slow / typical / fast (`signoff sim`, 2026-12-25): 58.13 /
       60.57 / 62.12 deg (before 50.46 / 50.95 deg and no figure at fast); coa_pm 59.64 /
       62.26 / 63.93 deg. CI-13 (a9e46f2) and CI-14 (dd63e08, README): the same figures within
       0.01 deg, rows coa_pm_load and coa_pm met at every corner. CI-15 (8b1af0e, C1 10 pF and
       R2 88 kohm): coa_pm_load 61.05 / 62.88 / 64.05 deg, coa_pm 62.36 / 63.92 / 65.00 deg. The
       crossings (doc/crossings.md, 1518326): coa_loop_load 60.5 deg or more at all five. Fixed.
   * - R-11
     - A convergence aid changed the circuit: cshunt = 10 fF on every node of the
       whole-modulator decks, absent from the block benches that feed the model. model_sndr's
       block decks at typical without / with it: DAC delay 9.61 / 13.20 ns, isi -0.112 /
       -0.229 fC, comparator delay 1.141 / 1.923 ns, COA UGF 15.83 / 14.69 MHz.
     - medium
     - cshunt removed from benches/channel_bench.inc: every node carries only what it has
       (junction areas in the cells, the COA's extraction, the estimated wire loads between
       blocks in analog/modulator.sp), the circuit of the block benches. No node needed more:
       with reltol 1e-4 (R-15) every run went through without it.
     - model_sndr at typical (`signoff sim`, 2026-12-25; with cshunt through a copy of the
       configuration): the figures of the failing case. The whole-modulator rows of CI-11 ran
       without it and met (SIGNOFF PASS). Fixed.
   * - R-12
     - The COA's UGF is lowest at fast and checked only at slow: 16.24 / 15.83 / 14.93 MHz
       (extracted; slow / typical / fast); fast also has the lowest model SNDR.
     - medium
     - The project's row coa_ugf_corners: coa_ac's UGF at least 15 MHz at every corner (the
       locked coa_ugf stays at slow). The output pairs' standby up by 1.25 (R-10's mend) raised
       the UGF at every corner; the ZP-ZN cap took 0.2 MHz back.
     - coa_ac, extracted, slow / typical / fast (`signoff sim`, 2026-12-25): 17.46 / 17.16 /
       16.29 MHz (before 16.24 / 15.83 / 14.93). CI-13 and CI-14: the same, row coa_ugf_corners
       met; CI-15 (8b1af0e): 17.53 / 17.25 / 16.39 MHz. The crossings (doc/crossings.md, the run
       of 1518326): 14.8 MHz at ss, 3.135 V, 70 C (13.8 before), 15.8 at ff with slow passives.
       Fixed at the three corners; the 15 MHz aim at ss hot stays open (pending: crossings).
   * - R-13
     - comparator_char drove INP from 80 kohm and 4 pF (an old divider): a kick recovered in
       0.32 us there against about 1.03 us on the chip's VCM (the bias cell's 206 kohm rppd with
       5 pF), and X2 sat at 1.65 V where VCM is 1.81 V at slow; the model had no kickback.
     - medium
     - The bench drives INP from the bias cell's VCM itself (IREF sunk at 8 uA, 40 fF of wire and
       the COAs' Y inputs) and prints the charge a decision puts on VCM, VCM's time constant
       and capacitance; the model puts that charge on VCM at each decision, takes it back at
       the reset, lets it decay with VCM's time constant and moves the COAs' X (0.84 of it),
       N1, N2 and VRET with it; the comparator sees the rest (model/README.md).
     - model_sndr (`signoff sim`, branch model), slow / typical / fast: offset -0.53 / 0.31 /
       1.13 mV (before -0.16 / 0.26 / 0.72), delay 1.21 / 1.14 / 1.22 ns (before 1.25 / 1.15 /
       1.12), kick_fc 2.95 / 5.34 / 7.41 fC (before 3.68 / 5.35 / 7.35), a decision's charge on
       VCM -1.32 to -1.38 / -1.01 to -1.10 / -0.73 fC, VCM's time constant 1.32 / 1.08 / 0.89 us,
       errors 0 (schematic comparator and bias). Model: the kick moves the mean SNDR of six
       seeds at typical by +0.05 dB (seed scatter 0.4 to 0.5 dB). Fixed.
   * - R-14
     - The decimator's reset release was stated three ways: the RTL header asked for a
       release away from a falling edge, flow/decimator.sdc assumed rst_n from a register
       0.2 T after the rising edge, the datasheet said "asynchronous". A user's
       asynchronous release near a rising edge violates recovery on the integrators and the
       phase counter (near a falling edge, on din_q), and the reset bench released only at
       T/4.
     - medium
     - A two-register reset synchroniser in rtl/decimator.sv (asynchronous assert, release
       on clk's rising edge); every other register, din_q on the falling edge included, is
       reset by its output, which rises a period before the next rising edge and half a
       period before the next falling one. The header counts edges from the release: words
       on edge 128 w + 129, the first valid one on 513 (two clocks later than before). The
       SDC makes rst_n a false path (asynchronous at the pin; the synchroniser's first
       register is its only asynchronous sampler); the core's reset is timed as recovery and
       removal from the synchroniser. One rule in the datasheet. decimator_reset releases at
       24 phases, at and 1 fs either side of both edges, and prints phase_mismatches (the
       project's row decimator_release, max 0).
     - decimator_reset (`signoff sim`, RTL in Icarus, branch reset): phase_mismatches 0 of
       24, unknowns 0; the at-edge releases locked in at the edge itself (2) or the next (22
       in all), as allowed. decimator_tb: failures 0. decimator_flow (`signoff sim`, 2
       threads): setup 57.250 ns, hold 0.115 ns (worst, fast), removal from the synchroniser
       0.229 ns, route 0, against 57.254 and 0.115 ns before. Planted fault
       decimator_comb_delay (patch regenerated for the moved RTL): decimator_tb failures 76
       (`signoff sim` on a patched copy). Handled.
   * - R-15
     - Whole-modulator runs stopped with "timestep too small": start-up at slow (41.54 us) and
       power at typical (20.41 us) on every CI run; 5 ns clock edges at typical 4 uA every few
       tens of microseconds; the comparator, level shifters and supplies alone stopped too.
     - high
     - Cut down to benches/clock_cluster.sp (`make clock-cluster`: three corners, 3 and 5 ns
       edges, three triangles on INN) and traced with dev/newton_trap (`make newton-trace`, the
       Newton iterate handed to each PSP instance). Cause, numerical: at the latch's decision
       or reset the step control proposed steps several times the latch's time constant,
       Newton swung between its states, the kit's PSP models have no voltage limiting, an
       iterate ran to kilovolts and ngspice retried every shorter step from it (design
       failures). Fix: reltol 1e-4 in the whole-modulator decks (the review's allowed
       fallback, about twice the time) and a breakpoint 0.3 ns before each clock edge (after
       a breakpoint ngspice's first step is a tenth of the step before it: 300 ps after the
       3 ns limit); KLU kept (no run with it stopped). A local clock
       buffer in the comparator was tried and taken out (16 of 18 cluster runs stopped with it
       at reltol 1e-3; 20% more time points at 1 ns edges); trtol 1 at reltol 1e-3 left 2,794
       out-of-rail iterates in the traced run.
     - Cluster (by hand, 2026-12-25): reltol 1e-3 with cshunt 8 of 18 stopped, without 14 of
       18; reltol 1e-4 18 of 18 through; traced run 47,035 evaluations beyond +-5 V and a stop
       at 1e-3, 12 (at most 5.9 V, recovered) at 1e-4; the edge sweep at 1e-4 then stopped
       once (fast, 4 uA, 1 ns edges, 16.50 us: the first step after a clock edge's breakpoint
       was 300 ps), so a breakpoint 0.3 ns before each clock edge was added: that deck through
       with no evaluation beyond +-5 V; cluster 18 of 18 through (17 with none beyond +-5 V;
       with the breakpoints at 1e-3, 7 of 18 stopped). Edge sweep (commit f3c1df2, doc/sweeps.md):
       12 of 12 through, density_err within +-0.0039. CI-11 (`.ci/run`,
       clean clone of 288905f): SIGNOFF PASS, every whole-modulator run through (start-up
       0.0000 at each corner, power 0.681 mW), 2535 s. Fixed.
   * - R-16
     - The README, the datasheet, the design note and this table name `make overload`; there was
       no such target. The other named targets existed, but the design-time runs on the
       extracted COA (crossings, datasheet plots, model figures) did not wait for its GDS.
     - low
     - `make overload` in mk/sweeps.mk, run as the sweeps are: a stamp, `signoff sim
       dev/channel.toml overload` at typical, slow and fast (SWEEP_JOBS at once; schematic, so
       no GDS), then build/sweeps/overload.md by `measure/overload.py table`, which refuses a
       missing run or one without its figures (tests/test_overload.py). crossings-runs,
       coa-gain-phase-plot, input-noise-plot and the model's figures depend on
       build/gds/coa.gds. Every target that a document names was checked.
     - A fresh clone of e8b5f5e, empty HOME (2026-12-25): `make overload` (SWEEP_JOBS=1, 16.5
       min) ran through: recovery_err 0 at each corner; over full scale / clock stopped 1.24 /
       1.18, 1.22 / 1.17, 1.25 / 1.24 times the running current (typical / slow / fast); N1
       0.74 / 0.91 / 0.78 V from VCM; VRET moved 39 / 59 / 62 mV. Run fully: setup, tools,
       gmid, sizing, the Python tests (111 passed), model-test, layout, layout-plot (the
       committed PNG byte for byte), datasheet-plots (40 s: 16.23 MHz and 103.41 dB at slow;
       0.205 / 0.228 / 0.259 nA), decimator-tb (failures 0), decimator-reset (unknowns 0),
       decimator-flow (57.254 / 0.115 ns, 0 violations), decimator-power (0.0657 mW on a
       random stream), demo and plots (611 s, the README's plot renewed: the one before was
       from a run before F-3's start-up aids). Started until their first runs were in transient, then
       stopped: sweeps, crossings (coa_ac's five crossings went through), model-records
       (model_sndr at typical: 76.514 dB). `make -n` of each; crossings-table and sweeps-doc
       refuse partial runs. Fixed. The design note's and the datasheet's overload figures now
       carry this run's (they had 0.66 to 0.80 V, 1.23 times and 49 mV from an earlier one).
   * - R-17
     - The model left RD2 (47 kohm, X2 to VRET) out, clipped both outputs at a fixed 1.4 V, and
       its fitted noise integrated below the noise row's figure: 0.247 against 0.259 nA at
       fast. Comments cited a "docs" folder for doc/.
     - medium
     - RD2's current (V(VRET) - V(X2)) / RD2 into X2, with VRET - X2 from the noise deck's
       operating point (4.7 to 5.6 mV); each output's upper and lower limit from a short deck
       (benches/model_sndr.clip.sp: the loop filter held at 8 uA of error each way, both
       integrators railed); fit_noise scales the fitted spectrum to the .noise total and
       refuses a total more than 10% from its spectrum's integral (tests/test_noise_fit.py).
       The model's citation mended; analog/comparator.sp still cites the "docs" path (the cell is
       being changed on main).
     - model_sndr (`signoff sim`, branch model): noise carried 0.2049 / 0.2284 / 0.2586 nA
       (before 0.1944 / 0.2175 / 0.2468) at slow / typical / fast; limits N2 + 1.29 / - 1.79,
       + 1.61 / - 1.63, + 1.93 / - 1.47 V from VCM (extracted COA), against the loop's + 1.38 /
       - 1.81, + 1.71 / - 1.65, + 2.04 / - 1.50 V in overload (schematic); sndr 75.84 / 75.92 /
       75.30 dB (before 76.47 / 76.51 / 75.69; the noise's scale costs about 0.2 dB, and one seed
       scatters by 0.5 dB): sndr met, sndr_stretch (gates nothing) missed at each corner.
       agreement (`signoff sim`, branch model, model against the extracted COA) -0.0039 /
       0.000 / 0.000, as before. Fixed.
   * - R-18
     - The README's main command failed on a fresh clone (`git clone`, then `make setup` and
       `make demo` with an empty HOME): "layout of coa: there is no file build/gds/coa.gds".
       demo simulates the extracted COA (signoff/ppg_adc.toml gives coa a layout) but depended
       only on the gm/ID tables; `make setup` left the kit's Python without gdstk, which only
       .ci/run installed, so CI passed where a user failed.
     - high
     - demo (and plots through it) depends on build/gds/coa.gds, not on the gm/ID tables,
       which it does not read; the GDS waits for gdstk in
       the kit's Python (kit-gdstk, installed if missing); `make setup` installs
       requirements.txt into python3 and gdstk into $PYTHON_EXE, and `make tools` checks
       KLayout's module there. .ci/run installs the Debian packages it uses if missing, then
       runs `make setup` and `make test` as the README says, and prints its time on any exit.
     - A fresh clone of e8b5f5e with an empty HOME: `make setup` (3 s), then `make demo`
       (469 s, the GDS built first, extracted COA): density 0.496094, density_err -0.003906
       at 4 uA, typical; plot build/plots/modulator_4u.png. gdstk: a copy of the kit's Python
       without it got it from `make setup` (7 s) and, removed again, from `make -B
       build/gds/coa.gds`. Fixed.
   * - F-1
     - The extracted COA lost about 8 degrees of phase margin in integrator 2 (50.0 deg at
       slow; W and GP2 carry 45 and 40 fF of wiring, DP and DN 30 fF).
     - high
     - RD2 = 47 kohm from X2 to VRET (X's level): at the crossover it takes part of C2's
       feedback current, as Rs does at X1; at DC 0.13 uA.
     - coa_loop (CI, extracted COA): row coa_pm; `signoff sim` at slow: 58.0 deg.
   * - F-2
     - coa_loop's DC point on the extracted COA stalled in gmin stepping (a singular matrix at
       the resistor segments' nodes).
     - low
     - rshunt = 1 Tohm in coa_loop (at most 3.5 pA a node).
     - coa_loop (CI): 23 s a corner.
   * - F-3
     - The whole-modulator decks started from the open loop's DC point: both integrators at a
       rail and X1 far below its level; at slow, 6 uA the loop needed 100 clocks to leave it and
       density_err read +0.027.
     - high
     - The decks set the integrators' outputs, virtual grounds and the photodiode near their
       running values for the DC point (.ic); the startup bench keeps the supply ramp.
     - modulator (CI, every corner). `signoff sim` slow 6 uA: density_err 0 after the change.
   * - F-4
     - The first loop-level dac_char (a reference COA with only 10 Mohm from OUTN to X)
       oscillated, and on the extracted COA it ran over 20 minutes.
     - low
     - OUT1 and OUT2 held at the bias cell's X-stage replica.
     - dac_char (CI).
   * - F-5
     - The planted C_Z fault: on the schematic it no longer reached the sign-off (which simulates
       the extracted COA); redrawn from the patched netlist it gave 33.0 and 43.0 deg at slow and
       typical, but at fast the bench's DC point failed, which counts as no catch.
     - medium
     - Circuit fault 1 was then the comparator's inputs swapped in the modulator, caught by
       density_typical (the plan names both); its three whole-modulator runs took 672 s of CI,
       and the C_Z-on-DN fault still loses coa_loop's DC point at fast, so circuit fault 1 is
       now C_Z's ZN half drawn at the bypass caps' size, caught by coa_ugf (9.97 MHz at slow,
       extracted, CI-8; design failures, "CI over 30 minutes: the sign-off's order and the comparator fault").
     - [[fault]] coa_comp_cap_size (CI faults check).
   * - F-6
     - Whole-modulator runs on the extracted COA stopped now and then with "timestep too small"
       at node vdd (CI-1: typical 2 uA, fast 2 uA, slow 4 uA, startup at fast).
     - medium
     - chgtol 0.1 fC and cshunt 1 fF carried three of the four (CI-2), but fast 2 uA still
       stopped at 44.0 us. Then cshunt 10 fF with KLU and the default chgtol: every run of CI's
       whole-modulator set went through by hand (density at 2, 4, 6 uA and start-up at the
       three corners, fast 2 uA density_err 0), and typical 4 uA with 3 ns edges; with 5 ns
       edges it still stops (pending: clock_edges). Not fixed: with the limiters of R-8 in the
       COA, CI-3 saw two new stops (start-up at slow, 41.54 us; power at typical, 20.41 us),
       each 1.2 ns after a rising clock edge while the comparator regenerates; the same decks
       with a print step of 0.1 ns ran through (design failures). Mechanism found on CI-3's
       power deck: a Newton iterate diverges at the decision (VDD at -12 V in it), PSP takes
       the log of a negative number, and ngspice's OSDI interface evaluates the models at that
       NaN iterate again on every shorter retry; a rerun of such a stop inside a command bench
       went through (power 0.686 mW, start-up at slow +0.0039) but was taken out, because the
       sign-off voids a run that met an ngspice error.
     - modulator, startup, power, agreement (CI-3, CI-6, CI-8): 14 of the 16 whole-modulator runs of
       the rows went through. Then R-15: the cause traced (a diverging Newton iterate at the
       latch's decision or reset, no voltage limiting in PSP, retries from that iterate) and
       reltol 1e-4 in the decks; see R-15 for its runs.
   * - F-7
     - coa_loop's DC point on the extracted COA with the limiters of R-8 is not found at the
       crossing ff, 3.135 V, 70 C, res and cap bcs (N1 1.46 V from VCM, no figure).
     - low
     - Not fixed at the time: the nodeset of X1 and X2 at X's level carries the locked corners
       and the other crossings only; the bench refuses a figure rather than report a wrong point.
       With the COA of R-10 and the DAC drivers' nodeset (benches/coa_loop.inc) the point is
       found there: 63.6 deg.
     - crossings (`make crossings`, build/crossings/table.md of the tree of a9e46f2 with the
       bias before dd63e08, 2026-12-25), then doc/crossings.md, the run of 1518326: coa_loop
       64.7 deg and coa_loop_load 63.7 deg there, every run of the crossings through. Fixed;
       two other figures at the crossings stay open (pending: crossings).
   * - F-8
     - ngspice found no DC point for coa_loop's circuit under an OUTN load at changing corners
       and loads (the transient op's servo caps at 0 then left N1 at VDD), and the unloaded
       point at slow still needs rshunt = 1e12, an aid on every node.
     - low
     - coa_loop_load reaches each load by a DC sweep and starts coa_loop.sp there (four
       starts); the DAC drivers' static state is a nodeset. rshunt: not removed (the node that
       needs it is not found; design failures).
     - coa_loop_load at three corners (CI-13, CI-14): 24 of 24 loaded points. Open for
       rshunt.
   * - F-9
     - The project's CI on 3f0d045 failed: the planted patch coa_comp_cap_size no longer applied,
       after a comment edit beside XCZN in its context (ee26f3c, committed without rerunning CI).
     - high
     - The patch rebased on the new lines; a dry run of every planted patch on the work tree
       before a commit that touches a file one of them patches (design failures).
     - CI-15 (8b1af0e, README): faults 4 of 4 caught, coa_comp_cap_size among them. Fixed.
   * - F-10
     - IDAC1's source was a 1:1 copy of a device in another cell (the bias cell's IREF leg), and
       nothing made the two match on a die; the DAC and the comparator were not drawn, so no row
       saw their wiring.
     - high
     - The reference leg (RP0, MP0, MPC0, RB1, RB2, MDI) moved into the DAC, in one
       common-centroid array with IDAC1 and IDAC2, dummies around, the degeneration resistors
       interleaved R A B B B B A R (design note, Matching plan of the DAC); layout/dac.py and
       layout/comparator.py draw both; signoff/ppg_adc.toml gives both their layouts.
     - signoff/dac.toml (row isi, the DAC alone, extracted): -0.25 / -0.10 / -0.28 fC at typical
       / slow / fast, DRC zero errors, LVS match, SIGNOFF PASS (`signoff run`, 2026-12-25; the
       same in CI-17); the channel's 21 rows met in CI-17 (ca4c2e6) on the extracted COA, DAC and
       comparator (README). Fixed.
   * - F-11
     - The comparator's offset, kickback and decision time hang on how alike its halves are
       drawn; the first drawing ran CLKD beside INP alone.
     - medium
     - One axis of symmetry, the input pair A B B A with dummies, the crossings of each net pair
       at the axis, CLKD kept off INP and INN (design note, Matching plan of the comparator).
     - signoff/comparator.toml (row comparator_offset, the comparator alone, extracted): 1.02 /
       0.34 / 1.55 mV at typical / slow / fast within +-5 mV, DRC zero errors, LVS match, SIGNOFF
       PASS; OP - ON +0.057 fF, DP - DN +0.041 fF (`make comparator-caps`). Fixed. The extracted
       decision time (2.2 ns against 1.2) and kick on VCM (-4.7 fC against -1.0) enter the
       model through model_sndr's comparator run (fast: 2.28 ns, -4.6 fC, sndr 75.36 dB,
       `signoff sim`, 2026-12-25).
   * - F-12
     - With the DAC extracted, the planted short IDAC1 source no longer gave the sndr row a
       figure: the model voided its DAC deck on a failed gmin rung, although source stepping
       then found every DC point; the bench on the DAC alone first missed its row through a sign
       slip in its X level.
     - medium
     - model/blocks.py's log_problem: a failed gmin rung is a step when the ladder ends in a
       completed source stepping; every other failure still voids (tests/test_log_problem.py).
       benches/dac_isi.sp: the level's sign mended and checked (design failures).
     - The patched copy at fast: model_sndr 68.85 dB (caught; 75.36 without); CI-17's faults
       check: 4 of 4 caught, dac_source_min_length_sndr among them (README). Fixed.
   * - F-13
     - The project's CI stopped both planted DAC faults at their build: two layout builds at
       once (the sign-off's fault copies) raced on the fixed-name files that the kit's PCell
       library writes to and removes from the temporary folder.
     - high
     - layout/kit.py gives each layout build a temporary folder of its own before it imports
       the library (design failures).
     - Three patched copies drawing the DAC at once, 20 times: 0 of 60 builds stopped (3 of 45
       before); the three GDS polygon for polygon as before. CI-19 (10f1d26) and CI-20
       (ddcbd01, README): faults 4 of 4 caught, both DAC faults among them. Fixed.
   * - F-14
     - At ff with slow passives (3.3 V, 27 C, res and cap wcs), a crossing outside the locked
       corners, the drawn DAC's inter-symbol error is -1.23 fC against the project's +-0.78 fC
       (-0.70 fC with the DAC schematic): the lone pulse's error. The design-time crossings had
       simulated the DAC and the comparator as schematics until then.
     - medium
     - None yet: the cause was not traced, and the DAC's row holds at the three locked corners
       (CI-20: -0.45 / -0.18 / -0.13 fC, extracted). The crossings now simulate the three drawn
       blocks extracted (design failures). Open: pending, crossings.
     - `make crossings` on f32ef8a (COA, DAC and comparator extracted): dac_char isi -1.23 fC
       there; model_sndr 72.8 dB there, 72.8 to 75.7 dB at the five crossings (specification:
       70). Open.
