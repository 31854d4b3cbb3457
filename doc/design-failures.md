# Design failures

Each entry: what failed, its cause, and the fix now in the project. Newest last.

## gm/ID deck wrote the last point's values on every row
- Seen: the first build of sizing/gmid.sp gave one and the same drain current (1.9 mA) on
  every row of a sweep.
- Cause: the `save` of the devices' operating-point vectors stood before `reset`; the
  reset after `alterparam` (a new L) drops the save list, so the dc sweep recorded only
  the final operating point.
- Fix: the saves are issued after each reset, and name the node vectors too (an
  explicit save list saves nothing else: `v(dn)` then failed with 'no such vector').

## gm/ID deck's file names did not take the loop variables
- Seen: wrdata wrote files literally named `nmos_l` and `pmos_l`.
- Cause: `$l\_vsb$vsb` in a control-language word is not expanded as written.
- Fix: `nmos_l{$l}_vsb{$vsb}.dat`; sizing/gmid_tables.py also refuses a run that does
  not leave all 28 sweeps of each device.

## Comparator kept its last decision at +-1 mV (hysteresis)
- Seen: comparator_char's alternating +-1 mV run at typical: the output held.
- Cause: a NAND SR latch driven straight from the StrongARM's outputs loads them
  unequally, by its own state (the NMOS under the output held low has its channel
  formed).
- Fix: an inverter on each StrongARM output, then a NOR SR latch; the alternating run
  then gave 0 errors at every corner and in 30 mismatch samples at typical.

## Comparator kickback turned into an offset
- Seen: every +-1 mV decision came out Q = 1.
- Cause: 19 fC of the input pair's channel charge landed on unequal source capacitances
  (INN: 2 pF behind COA2's output; INP: 4 pF of the VCM filter), a 2.4 mV differential
  during the decision.
- Fix: neutralising NMOS gate capacitors (0.8 of the pair's area) on INP and INN, first
  driven from CLK (released 0.5 ns too early: 12 fC peak), then from CLK delayed by two
  inverters: 5.4 fC peak at typical.

## Comparator bench's overdrive never arrived
- Cause: a +-1 mV step through INN's 1 Mohm source against 2 pF settles with tau = 2 us.
- Fix: the bench steps the far end of C2 (the virtual-ground node), as the loop does.

## `signoff sim --samples 30` runs several ngspice processes at once
- Seen: eight ngspice runs started together, over the two cores that a design-time run may take.
- Fix: for design-time mismatch runs, the generated deck is run by seed, two at a time;
  signoff's own mismatch rows keep their parallel runs.

## COA noise far above its share
- Seen: .noise of COA1 in the coa_ac setup (typical, schematic): 0.71 nA input-referred
  against the 0.15 nA share; the channel's noise bench then gave 0.60 / 0.72 / 0.84 nA at
  slow / typical / fast against 0.3 nA (run 2), and the offset's sigma was 96 nA.
- Cause: 97% is flicker noise of the four Z-mirror devices, which copy the X-pair
  currents 1:1 (3.6 uA in 6/0.6 and 6/1 um devices over only 0.1 V of degeneration);
  mirrors quiet enough by area alone move their pole below the crossover.
- Fix (attempt 1 of the three that the redesign allows, kept): degeneration heavy in band
  and bypassed above it, with a lower X-pair current. R = 150 kohm under each mirror device
  (IR 0.26 V at typical, gm R about 5), 1 pF across each R (corner 1.06 MHz), the same R || C on
  both sides of each mirror (the half copies of the local loop: 2 R and C / 2), the X pair
  narrowed so that the translinear loop sets 1.73 uA (1.11 slow, 2.44 fast), C_Z raised from
  0.28 to 0.322 pF per half to take back the phase margin that the higher UGF cost, and the
  Z-side cascode gates moved (VPCZ = VDD - 1.51 V, VNCZ = 1.35 V) so that mirror and cascode
  share the Z side's headroom at fast (0.054 / 0.054 V PMOS, 0.059 / 0.039 V NMOS above
  saturation, coa_op). The flicker current of a degenerated mirror falls as 1 / (R + 1/gm)^2,
  so at the same IR drop a lower current buys as much as a larger R.
  Figures (schematic, `signoff sim`): noise 0.194 / 0.221 / 0.252 nA at slow / typical /
  fast (limit 0.3); offset |mean| + 3 sigma 76 nA (sigma 23 nA, 30 seeds); coa_ac at slow
  103.5 dB and 16.87 MHz; coa_loop 56.9 / 61.3 / 63.7 deg. Tried first on the way (same
  attempt): R = 110 kohm with the X pair at 2.18 uA gave noise 0.239 / 0.275 / 0.315 nA
  (fast over); 150 kohm with 1.73 uA and the old C_Z gave 52.2 deg at slow (integrator 2).

## COA output polarity taken from the first pin mapping
- Found in the COA's first cut: the first pin mapping put OUTN on the pair driven straight from Z,
  which would make integrator 1's loop through C1 positive feedback.
- Cause: a CCII+ lowers Z for current into X, so the pair driven from Z sources current:
  it is the non-inverting output.
- Fix: OUTN is the mirrored pair 19/20, OUTP the pair 13/14 (design note, polarity).

## Bench servo's operating point did not converge
- Seen: noise at typical: "singular matrix: check nodes i1 and n2"; the transient
  operating point then left N1 at 0.05 V and the bench's guard refused a figure (DR-4).
- Cause: the servo's integral node had no DC conductance and, to hold the DAC's 4 uA
  imbalance through 2e-14 A/V, had to sit near 2e8 V.
- Fix: the integral scaled to 1e8 F and 2e-6 A/V (the same loop) with a finite DC gain
  (0.4 mA/V of servo transconductance); N1 and N2 now sit within 10 mV of VCM.

## Noise bench printed the square root of an rms
- Seen: in_rms_na = 26811 at typical while the density was 32 pA/rtHz at 100 Hz.
- Cause: without `set sqrnoise`, ngspice's inoise_total is already the rms; the deck took
  its square root. A 1 kohm resistor over 1 MHz gives onoise_total = 4.07e-6, the rms.
- Fix: in_rms_na = inoise_total x 1e9 (0.72 nA at typical).

## Offset bench's comparison read as a redirection
- Seen: every mismatch run failed with "0.1: No such file or directory".
- Cause: in an ngspice control block, `<` redirects input.
- Fix: `lt` and `and` in the operating-point checks.

## Offset bench lost its first operating point
- Seen: with the comparison mended, every mismatch run still refused a figure ("N1 or N2
  is more than 0.1 V from VCM") although both operating points printed N1 and N2 within
  20 mV of VCM.
- Cause: each `op` makes a new plot; the first point's vectors (its check, servo current
  and V(IN)) were not visible from the second.
- Fix: the first point's values kept in shell variables; the servo's current is read
  through a 0 V probe in series with it (i(Vsv1)) rather than recomputed from its gains.

## Whole-modulator transient over its 3 minutes (DR-12)
- Seen: 353 s at 4 uA, typical, with reltol 1e-4 and a 2 ns step limit.
- Cause: reltol 1e-4 forces short steps through every comparator and DAC edge.
- Fix: reltol 1e-3 in the whole-modulator decks: 184 s, the same 256 bits, states within
  12 mV. Without the 2 ns step limit it ran slower (245 s at 1e-3, 390 s at 1e-4). At
  2 uA it still took 204 s; a 3 ns step limit gave 180 s (221 s at 2 ns in the same
  machine load), the density one bit in 256 apart.

## Whole-modulator DC point not found at 2 uA
- Seen: "Transient op failed, timestep too small", node voltages NaN, at 2 uA typical
  (4 uA and 6 uA converged, with N1 and N2 at the rails).
- Cause: with the clock stopped the loop is open and both integrators sit at their
  rails; Newton, gmin and source stepping all failed to reach that state.
- Fix: `.options rshunt=1e12` in the decks that start from a DC point (modulator, power):
  1 Tohm to ground at every node, at most 3.3 pA, 4e-7 of IDAC1.

## Whole-modulator transient stopped at a clock edge ("timestep too small")
- Seen: run 1 of `signoff run` (schematic): modulator at slow and fast, 6 uA, and startup
  at slow stopped with "Timestep too small ... trouble with node vdd", each exactly at a
  rising CLK edge, the states normal (N2 0.3 V from VCM, no metastable decision).
- Tried on the fast 6 uA deck: itl4 = 100, method trap, maxord 2: still stopped (trap at
  another edge); reltol 5e-4, a 2 ns step limit, no rshunt, or abstol 1e-11 with vntol
  1e-5: ran through. The stop moves with any change of step history, so it is numerical.
- Fix: abstol 10 pA and vntol 10 uV in the whole-modulator decks (10 pA over a clock is
  2e-18 C against 1.6 pC a clock); slow 2 and 6 uA, typical 2 uA and startup at slow then
  ran through in 145 to 161 s, 4 runs at once, the density as before.

## Inter-symbol figure taken from one pulse length, in a short window
- Seen: dac_char at fast printed +1.07 fC for a 3-clock pulse and -1.13 fC for a 1-clock
  pulse; the 3-clock figure alone passed at typical (+0.54 fC).
- Cause: the windows ended 100 to 130 ns after each fall, inside a settling tail (45 nA
  overshoot at 20 ns, about 1 nA of ringing for some 800 ns), and one pulse length hid
  that the error depends on it. A first fix, a + b n fitted to the two pulses, was wrong
  too: pulses of 1, 2, 3, 5 and 8 clocks (fast, a design-time deck with windows to 2 clocks
  after each fall) gave -1.29, -0.89, -0.19, -0.41, -0.34 fC, not a line.
- Fix (measurement): a train of 1, 2, 3, 5 and 8-clock pulses after the pattern, each
  window holding its tail; isi_fc is the largest error in magnitude. The DAC itself still
  misses at typical and fast (pending: isi).

## Whole-modulator run stopped at node vdd with the new COA
- Seen: modulator at fast, 6 uA: "Timestep too small ... trouble with node vdd" at 44.8 us
  (`signoff sim`), the same stop that the review saw with 3 ns clock edges.
- Cause: VDD reached the cells only through the bench's 1 ohm, with no capacitance on the
  node but the devices' own: each comparator and driver edge drew its current from an
  inductor-like stiff node. A die has decoupling on its supply.
- Fix: on-chip decoupling in the modulator: 20 pF cap_cmim on VDD, 5 pF on VDDL. The same
  run then went through in 132 s (density_err -0.0039), and typical 2 uA in 138 s.

## dac_char measured the DAC away from the loop's voltages (review R-7)
- Seen: OUT1 held at VDD/2 by the bench, while the loop holds it at X1, 0.16 to 0.18 V
  lower, with the dumps at VRET near VCM; at the loop's level the error per rise and fall
  was +9.2 fC (typical) and +21 fC (fast), the opposite sign of the bench's figure.
- Cause: during the make-before-break overlap both switches conduct, and a dump 0.17 V away
  from OUT1 recharges the steering node on every edge; the bench hid it.
- Fix: VRET now follows a replica of the COA's X stage (bias cell, XREP), so the dumps sit
  within 5 to 8 mV of OUT1 at every corner; dac_char holds OUT1 and OUT2 at a real COA's X
  (wired as integrator 1 with 10 Mohm across C1) and refuses a figure unless OUTN is within
  0.1 V of X and the dumps within 10 mV of OUT1. isi_fc: +0.48 fC typical, +0.24 fC fast
  (limit 0.78; it read -0.80 and -1.93 fC in the old bench).

## dac_char's reference COA oscillated
- Seen: the first version of the loop-level dac_char (a COA with only 10 Mohm from OUTN to X)
  ran 4.5 minutes and VRET rippled by 46 mV.
- Cause: unity current feedback through 10 Mohm puts OUTN's own pole near 300 kHz, far inside
  the COA's crossover.
- Fix: the reference COA is wired as integrator 1 (C1 = 5 pF from X to OUTN), with the
  10 Mohm across it for the DC point.

## VCM followed VDD (review R-9)
- Seen: supply rejection (held loop filter, typical): 0.055 / 0.55 / 1.09 uA per volt of
  VDD ripple at 1 / 10 / 20 kHz, input-referred (psr bench run on the old bias cell).
- Cause: VCM was VDD / 2; X1 follows VCM below 160 kHz and drives the photodiode's 20 pF
  through Rs.
- Fix: VCM from VSS: a cascoded unit copy of IREF (8 uA) into 206 kohm rppd, 10 pF.
  psr: 0.041 / 0.040 / 0.038 uA/V worst in band at slow / typical / fast (limit of the
  project's own row: 0.1).

## Decimator flow and benches
- The first flow run stopped in post-CTS repair with RSZ-0060 after 280 hold buffers:
  `set_clock_uncertainty 0.5` applied to hold as well as setup. Fix: 0.5 ns for setup,
  0.05 ns for hold.
- Yosys `check -assert` reported undriven outputs: the Liberty cells were not loaded. Fix:
  `read_liberty -lib` first.
- Icarus 13 refuses `automatic` variables declared inside `always` blocks: they moved into a
  function.
- A bench `rst_n` set to 0 in its declaration gives no falling edge at time 0: the bench
  drives it low at 1 ns.

## COA layout
- LVS: two n-wells floated (the MZP pair's well and MFP1's ZP well): tie drops were skipped
  wherever the row below had terminal drops within 0.6 um. Fix: tie nets take the top tracks
  of their channel, one track clear of the rest.
- First DRC run: NW.e1 (n-well enclosure of an ntap in thick oxide, 0.62 um) fixed by
  growing the n-well; M1.d (gate pad area) by 0.26 x 0.36 um pads; NBL.c (ntap nBuLay of
  different nets 3.2 um apart) by a 4.0 um well gap; TM1.b (a notch at the top-plate strap)
  by aligning the strap with the plate edge.
- Resistors at 0.6 um spacing left pSD, EXTBlock and SalBlock slivers. Fix: one cover of
  each layer over each resistor group.
- M3.d: a track with a single pin was under minimum area. Fix: every track at least 0.6 um.
- Z-node wiring: with the C_Z halves at opposite ends, ZP and ZN carried 57 fF each and the
  extracted UGF was 16.26 MHz at slow; both halves under the Z block gave 16.92 MHz.

## VCM settled late after the supply ramp
- Seen: bias_startup at the crossings (ss, 0 C or 70 C, res wcs): VCM settled 17.0 to 17.5 us
  after the start of the 10 us ramp, against 15 us (DR-3: 5 us after the ramp). The bench also
  stopped on a probe of the divider resistor that the VCM change had removed.
- Cause: VCM from VSS came with 10 pF on 206 kohm (tau 2.1 us, 2.3 us at res wcs).
- Fix: 5 pF (tau 1.0 us; the filter's corner, 150 kHz, stays far above the band); the bench
  reads VCM's current from its source, MPVC. bias_startup: 12.3 / 10.2 / 10.0 us at slow /
  typical / fast.

## Noise and psr lost their DC point at one crossing
- Seen: at ff, 3.135 V, 70 C (a crossing outside CI) noise and psr stopped: the DC point on
  the extracted COA2 was not found.
- Cause: the held loop filter had no rshunt, which coa_loop and the modulator decks use.
- Fix: rshunt = 1 Tohm in benches/held_channel.inc (noise, psr, offset): 0.257 nA and
  0.043 uA/V there in scratch copies.

## Whole-modulator runs with 3 and 5 ns clock edges stopped
- Seen: every 3 and 5 ns run of the clock-edge sweep stopped with "timestep too small" at
  node vdd at reltol 1e-3 (schematic), at a falling clock edge; runs with reltol 1e-4 went
  through at twice the time.
- Cause: numerical; the extracted COA's resistor segments and OSDI internal nodes have no
  capacitance of their own, and at a slow edge the step collapsed there.
- Fix, part: cshunt = 1 fF in benches/channel_bench.inc carried the 1 ns runs that had stopped
  (fast 6 uA); with 5 ns edges a typical 4 uA run on the extracted COA still stopped (at 20.3
  us). Still open (pending: clock_edges); reltol 1e-4 went through at twice the time.
- Attempt 2 (cshunt 10 fF, KLU, default chgtol; edge sweep, extracted COA before the limiters
  of review R-8, 2026-12-24): at 4 uA every 1 and 3 ns run and every slow run went through;
  5 ns stopped at typical (58.99 us, 2.5 ns into a falling edge) and at fast (12.99 us, 3.4 ns
  into a rising edge); fast 6 uA went through with 5 ns edges. With the limiters (doc/sweeps.md,
  721bdf3): 10 of 12 again, 5 ns stopped at typical 4 uA (31.45 us) and fast 6 uA (35.45 us),
  while fast 4 uA went through: which 5 ns runs stop moves with the circuit.
- Attempt 3 (the same with backward Euler, maxord 1, on the typical 5 ns deck, by hand): it
  stopped at 21.58 us, 1.5 ns into a rising edge. Three attempts: 5 ns edges stay open
  (pending: clock_edges); each stop falls inside a slow clock edge, where the comparator's
  clock inverter, its StrongARM's tail and reset devices and the clock level shifter's input
  pair are all part-way on.
- Afterwards (2026-12-24, the two stopped decks of the 721bdf3 sweep by hand, with another
  print step, extracted COA, ngspice -b, a diagnosis): fast 6 uA with 5 ns edges and a 0.1 ns print step ran through,
  density_err 0; typical 4 uA with 5 ns edges stopped again, at 45.90 us (0.1 ns) and at
  14.26 us (0.5 ns). These stops have the mechanism of the entry on CI-3's two stops below (a
  diverged Newton iterate, then NaN on every retry); at typical with 5 ns edges it strikes
  every few tens of microseconds.
- Closed by review R-15 (the entry on the comparator's clock edges below): reltol 1e-4 and a
  breakpoint before each clock edge; the edge sweep then ran 12 of 12 through.

## The planted C_Z fault no longer gave a clean catch
- Seen: CI on a clean clone: with the ZN half of C_Z on DN (the COA redrawn from the patched
  netlist), coa_pm read 33.0 deg at slow and 43.0 deg at typical, but at fast the bench's DC
  point landed on a wrong state (N1 at 0.05 V) and the bench refused a figure; signoff counts
  such a run as an error, not as the fault caught.
- Cause: the DC point of coa_loop on the extracted COA at fast is found only from good
  guesses; the fault's redrawn wiring moved Newton's path (the circuit's DC point is the same).
- Fix: circuit fault 1 is now the comparator's inputs swapped where the modulator wires it,
  caught by density_typical (the other of the two faults that the plan names for it).

## Whole-modulator runs on the extracted COA stopped in CI
- Seen: CI on a clean clone (cshunt 1 fF, no chgtol): modulator at typical 2 uA, fast 2 uA and
  slow 4 uA, and startup at fast stopped with "timestep too small" at node vdd; the other eight
  ran and met their rows.
- Fix: chgtol 0.1 fC (design failures above: it carried every schematic run with 1, 3 and 5 ns
  edges); runs with it take about twice the time points. See the review table (F-6) for what
  remained.

## Whole-modulator runs too slow for CI's 30-minute aim
- Seen: CI-2 took about 75 minutes on 8 cores; one whole-modulator run on the extracted COA
  took 11 minutes alone (typical, 4 uA; `signoff sim`, 2026-12-24) and 12 to 20 with eight at
  once. Per 10 us at typical, 4 uA: 107 s, of which 70 s device evaluation and 23 s matrix
  factoring, 3,997 equations (the schematic COA: 1,783 equations, 34 s); 14,562 time points,
  70% of them in the 10 ns after each clock edge.
- Cause: the extracted COA has 216 transistor units (the schematic 56 devices: fingers and
  common-centroid units are separate devices, with dummies) and 96 resistor segments, each an
  OSDI device with internal nodes; chgtol 0.1 fC (the fix above) doubled the time points.
- Fix: KLU as the sparse solver (factor time 23 s to 9 s, the same time points), and cshunt
  10 fF in place of chgtol 0.1 fC (half the time points). Runs by hand of `signoff sim`'s decks,
  six at once (2026-12-24): every run of CI's whole-modulator set went through (density 2, 4,
  6 uA and start-up at the three corners; typical 4 uA with 3 ns edges), 333 to 418 s each,
  density_err 0 but fast 6 uA +0.0039 and 3 ns edges -0.0039. The same typical 4 uA run with
  5 ns edges stopped at 58.99 us, 2 ns into a falling edge (pending: clock_edges). Tried on the
  way, each on the 3 ns edge run at typical, 4 uA: KLU with the default chgtol stopped at 10.35
  us, with gmin 1e-15 as well at 20.51 us, both in the middle of a falling clock edge; itl4
  30 and 100 did not change the stop; maxord 1 ran through with 2.4 times the time points.

## CI still over 30 minutes after KLU (CI-3, CI-5)
- Seen: CI-5 took 2510 s: the sign-off's rows 1535 s, the planted faults 859 s. The rows wait
  for the last agreement run (its transient 540 s at slow, then 170 s of block figures, of
  which coa_ac took 81 s); the faults wait for the comparator fault's third density run, which
  starts only when one of its first two ends (each fault ran two runs at a time).
- Profile (CI-3's modulator deck at typical, 4 uA, extracted COA, ngspice -b by hand; perf over
  3 us): 55% in PSP's evaluation and its libm calls, 4% in
  r3_cmc's, the rest in ngspice (loading, KLU). Per 10 us at typical, 4 uA: 7,548 time points,
  1,028 rejected, 23,050 Newton iterations; about 60 of the 130 points a clock come from the
  3 ns step limit, the rest from the clock's four breakpoints and the decision.
- Tried on that 10 us run, against a reference at reltol 1e-4 and a 1 ns limit (N1, N2 before
  each clock): step limit 5 ns, iterations -9%, states within 3.3/6.1 mV (3 ns: 1.6/2.7);
  8 ns, -15%, within 3.1/5.3 mV; 20 ns, -18%, and the bitstream left the reference's after 26
  clocks; 50 ns stopped at 5.2 us; trtol 14, -13%, the bitstream left it after 49 clocks; a
  breakpoint-free clock (tanh of a sine) with a 5 ns limit lost a clock edge. On the whole
  62.7 us run the 8 ns limit took 373 s against 439 s, and the 5 ns limit stopped at 50.68 us.
  Wider fingers in the COA's layout (6 um to 12 um) would cut its 135 transistor units to 111,
  about 8% of the run.
- Fix: KLU in coa_ac (at slow 5.7 s against 91 s, the same gain and UGF): it shortens the
  agreement and model_sndr runs and the COA's own sign-off. In coa_loop and the held-channel
  decks (noise, offset, psr) KLU lost the DC point (coa_loop at fast, noise at typical), so they
  keep the default solver (`signoff sim` at fast and typical). The whole-modulator decks are left as they are: none of the faster
  settings is worth the accuracy it gives up, and any change of their step sequence moves the
  numerical stops above to other runs. CI-6 with KLU in coa_ac: 2172 s (rows 1462 s, faults
  675 s, the same figures but model_sndr at typical, 76.51 dB against 76.54). Not met: CI stays
  over 30 minutes (pending: transient_time).

## Current limiters in the pair 15/16 cost a fifth of the UGF (review R-8, attempt 1)
- Seen: with a limiter in series with each source of M15 (PMOS on VPB, 36/1 um) and M16 (NMOS
  on VBN, 20/1 um), both saturating at about 30 uA, coa_ac (schematic) gave 13.27 / 13.14 /
  12.67 MHz at slow / typical / fast, against 16.77 / 16.39 / 15.67 MHz before (15 MHz required
  at slow); DC gain 100.4 dB at slow, 83.2 dB at fast; coa_loop's phase margin rose to 68.5 deg
  at slow.
- Cause: the loop's output OUTN is the copy of the pair 15/16's current at W (M19/M20 mirror
  M17/M18), so the UGF goes with gm15 + gm16. At standby the limiters sit in triode at 3.1 and
  2.7 kohm (13.7 and 14.0 mV at typical, coa_ac's operating point): that degenerates the pair
  (gm R about 0.13) and lowers its standby current by 12% (M15 4.97 -> 4.39 uA), about 21% of
  the pair's gm in all. A limiter's on-resistance is about its overdrive over twice its limit
  (0.22 V / 60 uA), so a bias-copy limiter cannot be much lighter without a higher limit.
- Fix: C_Z from 0.322 to 0.231 pF per half (cap_cmim 12.4 x 12.4 um), so the ratio of the
  pair's gm to C_Z is about what it was: 17.40 / 17.16 / 16.45 MHz (coa_ac, schematic), phase
  margin 61.6 / 64.1 / 65.9 deg (coa_loop, dev/coa.toml, schematic).

## coa_loop's DC point on the extracted COA at fast fell to a transient op (review R-8)
- Seen: with the limiters of M15/M16 drawn, coa_loop at fast on the extracted COA (`signoff sim
  signoff/ppg_adc.toml`) refused a figure: N1 at 3.25 V, N2 at 0.02 V. Slow and typical ran.
- Cause: numerical. Direct Newton, dynamic and true gmin stepping and source stepping all
  failed; ngspice then took a transient op, in which the servos' 1 F caps stay at 0 V, so both
  integrators were left at a rail (s1f 0 V with N1 1.75 V off VCM). Nodesets of every node of
  both COAs from the schematic's DC point, itl1 1000, gmin 1e-10 or rshunt 1e11 did not help.
- Fix: X1 and X2 guessed at X's level (nodeset vdd/2 - 0.15 V) together with vntol 10 uV and
  abstol 10 pA in benches/coa_loop.sp; neither alone was enough, and a guess of vdd/2 - 0.32 V
  carried fast but not slow. All three corners then converge directly, extracted and
  schematic. The DC point of this bench stays sensitive to its start.

## Two whole-modulator runs stopped once the limiters went in (CI-3)
- Seen: CI-3 (`.ci/run` on a clean clone of 721bdf3, the COA with the limiters of M15/M16):
  start-up at slow stopped at 41.54 us and the power run (typical, 4 uA) at 20.41 us, both
  with "timestep too small" at node vdd, 1.2 ns after a rising clock edge, while the
  comparator's StrongARM regenerates (its output node moved 0.24 V in the last 93 ps step).
  Every other whole-modulator run met its row. Before the limiters the same decks ran through
  (power 0.689 mW, agreement at the three corners; `signoff sim`, e6cae51).
- Cause: numerical, as in the entries above: the stop falls at one clock edge of about 320 in a
  run and moves with any change of the step sequence (the same power deck with tran's print
  step 0.1 ns in place of 1 ns ran through, analog 0.627 mW; start-up at slow likewise,
  density_err +0.0039). Once the step fails, Newton fails at every step down to 4e-21 s, and
  ngspice names node vdd in every such stop.
- Mechanism (found 2026-12-24 on CI-3's power deck, which stops at 20.41 us every time it is
  run): with `set ngdebug` ngspice reports "node vdd is nan", so the named node is only the
  first node of a solution that is NaN throughout. A trap on the first invalid floating-point
  operation (a preloaded library outside the project that also records which OSDI instance is
  being evaluated and the terminal voltages it is handed) shows the sequence: the time point
  after the last accepted one (20.411355 us, a 186 ps step, during the comparator's decision)
  reaches a Newton iterate that has diverged, with VDD at -12 V and nodes of COA2 at -1.8 kV
  and +11.6 kV; PSP's evaluation of COA2's X106 (MCPZ, the diode of VPCZ) then takes the log
  of a negative number, and the NaN spreads through the solve. ngspice's OSDI interface hands
  the models the previous Newton iterate (prev_solve is CKTrhsOld, in ngspice's
  src/osdi/osdiload.c), not a prediction from the accepted states as its built-in models use
  on a retry, so each shorter retry (23 ps, 2.9 ps, ... 3.75e-21 s) is evaluated at NaN
  voltages again: no step size can recover. What makes the Newton iterate diverge at that one
  decision was not found (no limiting of PSP's Newton steps in ngspice's transient; the
  linear solve reuses its pivot order between reorders).
- Fix: none in the circuit or the decks. The limiters stay (they meet review R-8's aim); both
  rows stand on the pending list with the figures of the runs by hand and of the rerun below.

## A rerun of a numerical stop inside a command bench (not kept)
- Tried: model/blocks.py's run_deck ran a deck once more with tran's print step 0.1 ns when the
  first run stopped with "timestep too small", the start-up deck became a command bench and the
  power bench used the same rerun. `signoff sim ... power --corner typical`: the first run
  stopped at 20.41 us as in CI-3, the rerun ran through (total 0.686 mW: analog 0.627,
  decimator logic 0.059); `signoff sim ... startup --corner slow`: stopped at 41.54 us, rerun
  density_err +0.0039 (782 s for both runs).
- Why not kept: the sign-off voids a run that met an ngspice error, and it voided both (the
  command printed the first run's stop). A bench that kept the first run's stop out of what it
  prints would get round that rule, so the rerun was taken out again; the two figures are
  records of `signoff sim` runs of that bench (extracted COA), not CI's.

## The sweep and crossings readers took a singular-matrix warning for a stop
- Seen: `make sweeps-doc` tabled the four slow runs of the edge and Cpd sweeps on the COA with
  the limiters as stopped ("singular matrix: check node ...xmv4...#NOI"), though each had run
  to its end and printed its figures; measure/crossings.py named the same warning as the
  reason of a run that had in fact timed out.
- Cause: both readers matched "singular matrix" anywhere in the log, and ngspice prints it as a
  warning on its way to a DC point that gmin stepping then finds.
- Fix: a line that starts with "Warning:" no longer counts (measure/sweeps.py find_stop,
  measure/crossings.py stop_reason), with tests on short logs (tests/test_sweeps_stop.py,
  tests/test_crossings.py). doc/sweeps.md and doc/crossings.md were written again after it.

## coa_loop finds no DC point at one crossing on the COA with the limiters
- Seen: `make crossings` (721bdf3): at ff, 3.135 V, 70 C, res and cap bcs, coa_loop on the
  extracted COA left N1 1.46 V from VCM and refused a figure; the locked corners and the other
  four crossings gave 57.3 to 63.2 deg.
- Cause: numerical, as at the locked fast corner before (entry above): the guess of X1 and X2
  at X's level carries the locked corners, not this one.
- Tried (`signoff sim dev/crossings.toml coa_loop --corner fast_hot_low`, 2026-12-24): the guess
  of X1 and X2 at vdd/2 - 0.10, - 0.20 and - 0.25 V in place of - 0.15 V: no DC point at each.
  KLU as the solver lost the locked fast corner's DC point (entry "CI still over 30 minutes
  after KLU"), so it was not tried here.
- Fix: none yet (pending: crossings).

## CI over 30 minutes: the sign-off's order and the comparator fault (attempt 3)
- Seen: CI-6 took 2172 s (rows 1462 s, planted faults 675 s), over the 30-minute aim.
- Cause (CI-6's run folders, start and end of each run, 8 at once): the sign-off starts the
  runs in the order of the specification's rows, so the first eight are whole-modulator runs
  (553 to 597 s), the last agreement run starts only at 883 s, when the shorter runs queued
  before it (coa_loop, noise, 30 offset samples, power, model_sndr) have drained, and ends at
  1462 s. Each planted fault gets 8 / 4 = 2 cores: the comparator fault's three density runs
  (346, 358 and 326 s) took two rounds, 672 s, after the rows; the next fault, the DAC's
  source at minimum length through sndr, took 274 s (three model_sndr runs, two at a time).
- Tried: (1) the whole-modulator decks (modulator, startup, power) with an 8 ns step limit in
  place of 3 ns (a clone of bae04e2, `signoff run --only spec`, 2026-12-24): seven of the first
  eight runs took 434 to 489 s, but modulator at fast, 4 uA stopped with "timestep too small" at
  40.72 us (the mechanism of review F-6), so a met row would have failed; taken out. (2) The
  plan's other circuit fault, C_Z's ZN half on DN, caught by coa_pm: 46.4 and 38.8 deg at
  typical and slow, but at fast coa_loop's DC point left N1 1.75 V from VCM and the bench
  refused a figure (`signoff sim` on a patched copy), as in the entry "The planted C_Z fault no
  longer gave a clean catch"; not usable.
- Fix: circuit fault 1 is now C_Z's ZN half drawn at the size of the 1 pF bypass caps beside it
  (a copied line), caught by coa_ugf: 9.97 MHz at slow against 15 (extracted, `signoff sim` on
  a patched copy with the COA redrawn, and CI-8's faults check; 16.24 MHz without it). It is a slip in the COA caught by a short bench,
  as the plan asks where it can be; the comparator fault needed three whole-modulator runs.
  The real-number model runs in Verilator instead of Icarus: the same bits (2^16 bits of the
  -6 dBFS tone at the default figures, the two files byte for byte equal; a test,
  tests/test_run_model.py, compares 1,024 bits), 11 s against 55 s, so model_sndr at typical
  took 106 s against 154 s with the same 76.514 dB (`signoff sim`, empty HOME).
  CI-8 (`.ci/run` on a clean clone of 6d8e66a, empty HOME, the shared lock beside it): 1519 s
  (signoff/coa.toml about 20 s, rows 1295 s, faults 182 s), every row's figure as in CI-6, the
  same two numerical stops, 4 of 4 faults caught; CI-9 (6e96f5e, documents only after it) the
  same in 1736 s, on a slower hour of the machine. The model of the agreement bench (320 bits)
  then moved back to Icarus, where it takes under a second against Verilator's 10 s build.
  The 3-minute aim for one whole-modulator transient stays unmet (pending: transient_time).

## Decimator reset synchroniser (review R-14)
- Seen: after the synchroniser, decimator_tb gave `failures = 1`: 15 words over a constant
  span, expected 14 (`tb/run_decimator_tb.sh`, branch reset).
- Cause: the core now starts two edges after the release, so the bench's stimulus segments
  (zeros, ones, tone, the mid-tone reset), placed in clocks from the release, sat two clocks
  later on the word grid; one more word fell wholly inside the all-ones span.
- Fix: the first segment is two clocks longer (10 M + SYNC), so every later segment sits on
  the grid as before: 77 words checked, 14 over a constant span, failures 0.

- Seen: the new reset bench would not compile in Icarus 13 (syntax error at a function
  named `matches`), then vvp stopped with a segmentation fault before any output.
- Cause: `matches` is a SystemVerilog keyword; the fault came from a `return` inside a `for`
  loop with block-local variables in an automatic function, taken only when a lock-in
  failed (the release at the rising edge, checked first against the later lock-in).
- Fix: the function is `fits_lockin`, its variables declared at its top, one flag and a
  single `return` after the loop.

- Seen: tests/faults/decimator_comb_delay.patch no longer applied (`git apply --check`: patch
  failed at rtl/decimator.sv:34).
- Cause: the synchroniser moved the RTL's lines and renamed the core's reset (rst_core_n) in
  the patch's context.
- Fix: regenerated with the same deliberate bug (the third comb subtracts its input of two
  words ago); decimator_tb on a patched copy: failures 76 (`signoff sim`).
## The README's main command failed on a fresh clone (review R-18)
- Seen: `git clone`, then `make setup` and `make demo` with an empty HOME stopped at once:
  "layout of coa: there is no file build/gds/coa.gds". CI passed on the same commit.
- Cause: demo simulates the extracted COA (signoff/ppg_adc.toml gives coa a layout), but
  depended only on the gm/ID tables, so nothing built the GDS; only `make signoff` did, and
  CI runs that. The GDS needs gdstk in the kit's Python, which `make setup` did not install:
  .ci/run installed it with its own copy of the set-up, so CI never tried what a user does.
- Fix: demo (and plots through it), the crossings, datasheet plots and model figures depend
  on build/gds/coa.gds (demo no longer waits for the gm/ID tables, which it does not read); the GDS waits for gdstk in the kit's Python (installed if missing);
  `make setup` installs requirements.txt into python3 and gdstk into $PYTHON_EXE; .ci/run
  calls `make setup`. A fresh clone of e8b5f5e with an empty HOME: `make setup` 3 s, `make
  demo` 469 s, density 0.496094 at 4 uA, typical, on the extracted COA.

## The comparator bench drove INP from a divider, not from the chip's VCM (review R-13)
- Seen: comparator_char fed INP from 80 kohm and 4 pF (an old VCM divider): a kick on INP
  recovered with 0.32 us there, against VCM's 1.08 us on the chip (the bias cell's 206 kohm
  rppd with 5 pF and 0.14 pF of loads; 1.32 us at slow, 0.89 us at fast), and INN's X2 sat
  at a fixed 1.65 V where VCM is 1.81 V at slow and 1.50 V at fast.
- Fix: INP is the bias cell's VCM itself (IREF sunk at 8 uA, the cell on its own supply so that
  iavg_ua stays the comparator's), with the modulator's 40 fF of wire and the COAs' Y inputs;
  X2 sits at VCM's DC level. The bench now also prints the charge a decision puts on VCM and
  VCM's time constant. Offset then moved from -0.16 / 0.26 / 0.72 mV to -0.53 / 0.31 / 1.13 mV
  and delay from 1.25 / 1.15 / 1.12 ns to 1.21 / 1.14 / 1.22 ns at slow / typical / fast
  (model_sndr's comparator_char runs, `signoff sim`, schematic comparator and bias).
- On the way: the AC figure of VRET failed ('meas ac ... failed') because the deck's .save list
  did not hold v(vret); the bench stopped model_sndr with no figure, as it should.

## The model clipped its integrators at a fixed 1.4 V (review R-17)
- Seen: V_CLIP = 1.4 V either side of VCM at every corner, where the COA outputs' limits move
  with VCM and VDD: N1's upper limit is VCM + 1.21 V at slow (the model let it go 0.19 V further)
  and N2's upper limit VCM + 1.93 V at fast.
- Fix: four limits, each output's upper and lower, from benches/model_sndr.clip.sp at the corner
  (the loop filter with D held and no servo, both integrators railed; DC points, 12 s).
- On the way: the deck's second DC point replaced the first one's plot, and its figures were
  gone ('no such variable'); they are kept as control variables between the two.

## The model's noise fell short of the .noise total (review R-17)
- Seen: the model's fitted spectrum integrated to 0.247 nA in band at fast against the noise
  row's 0.259 nA (0.218 against 0.228 at typical, 0.194 against 0.205 at slow).
- Cause: two parts. The least-squares white-plus-flicker shape matches the spectrum it is fitted
  to within 0.3% in rms; but ngspice's .noise total is 4.5% (rms) above the integral of the
  spectrum that the same run writes (0.2284 against 0.2181 nA at typical, trapezoidal and
  power-law integration of the written points agree within 0.1%), so a fit of the spectrum,
  however good, carried less than the row's figure.
- Fix: fit_noise scales the fitted shape to the run's .noise total (times 1.050 / 1.054 / 1.048
  at typical / slow / fast), so the model carries the row's figure; it refuses a total more
  than 10% (rms) from its spectrum's own integral (tests/test_noise_fit.py).

## X's share of a VCM move read from coa_ac above 10 kHz
- Seen: the COAs' Y-to-X following, read as |V(X) / V(VCM)| with coa_ac's AC drive moved into
  VCM, gave X1 0.84 at 1 kHz but 0.78 at 100 kHz and 0.68 at 1 MHz, and X2 0.93 at 100 kHz
  (typical, extracted COA, design time).
- Cause: coa_ac holds C1's far plate at an AC ground, so integrator 1 runs open loop; N1 then
  swings hundreds of times VCM's move and drives current into X1's load and, through R2, into
  X2. Not X's following.
- Fix: the model's figure is read at 1 kHz, where the servos are out and X1 and X2 agree (0.841
  and 0.845 at typical; 0.838 to 0.846 over the corners); VRET follows VCM by the same share
  (0.844 to 0.845, comparator_char's AC on the bias cell), as its replica of the X stage should.

## Whole-modulator runs stopped at the comparator's clock edges (review R-15)
- Seen: on every CI run the start-up run at slow (41.54 us) and the power run at typical
  (20.41 us) stopped with "timestep too small" at node vdd; with 5 ns clock edges a typical
  4 uA run stopped every few tens of microseconds. The review cut the deck down to the
  comparator, both level shifters and the supplies (no COA), which still stopped.
- Cut down: benches/clock_cluster.sp (dev/comparator.toml, `make clock-cluster`): that cluster
  with INN on a triangle about VCM, at three corners, 3 and 5 ns edges, triangles of +-5, 10
  and 20 mV (18 runs of 60 us, schematic, ngspice by hand, 2026-12-25). With the former
  whole-modulator tolerances (reltol 1e-3, cshunt 10 fF, KLU) 8 of the 18 stopped; without
  cshunt 14 of 18.
- Where: dev/newton_trap/osditrap.c, a preload library that reads the Newton iterate handed
  to each PSP instance (`make newton-trace`). First stop traced (typical, 5 ns, +-10 mV, cshunt
  10 fF, stop at 5.96016 us): the last accepted point lies 3.3 ns into a rising edge (CLK at
  2.25 V) while the StrongARM regenerates. The step control had accepted 171 ps and then tried
  280 ps; for 100 iterations Newton swung OP and ON between the latch's two states, then an
  iterate put OP at 5.59 V and ON at -1.30 V, then tens of volts and kilovolts. The retry at a
  35 ps step started from that last iterate (M3's drain at 4.2 kV), and so did every shorter
  one: NaN, and "timestep too small" names vdd, the first node. On the deck without cshunt the
  fatal iterate fell in the reset at a falling edge (the SR latch's RN at 16.6 V, 1.57 us).
- Cause: numerical, not a circuit fault (no node without capacitance or DC path was found;
  the level shifters only move the step sequence). A step several times the latch's
  regeneration time constant makes the implicit (gear) step equation of the regenerating pair
  nearly singular; the kit's PSP models carry no voltage limiting ($limit), unlike ngspice's
  built-in MOS models, so an overshooting iterate leaves the rails; and ngspice's OSDI
  interface evaluates the retry at that last iterate, not at a prediction from the accepted
  states, so no shorter step recovers.
- Attempt 1, a local clock buffer in the comparator (two inverters between CLK and the tail
  and reset gates, as the review proposed for a clock tree's slow edges): with reltol 1e-3 and
  no cshunt 16 of the 18 cluster runs stopped (the traced stop: the buffer's output at -10 V
  in the fatal iterate, at a falling edge). With reltol 1e-4 all 18 went through, but the
  power run took 84,374 time points against 70,101 without the buffer (1190 s against 902 s,
  four runs at once): the buffer adds a second sharp edge inside each 1 ns clock edge. Not
  kept: it cures no stop, and the loop meets its density with 5 ns edges without it.
- Attempt 2, trtol 1 at reltol 1e-3: 18 of 18 cluster runs through (with the buffer); but in
  the traced run 2,794 model evaluations were handed an iterate beyond +-5 V (Newton
  recovered), so its margin is thin. Not kept.
- Attempt 3, reltol 1e-4: 18 of 18 cluster runs through without cshunt, with KLU. In the
  traced run (typical, 5 ns, +-10 mV) 12 evaluations, all at one time point, saw a node
  beyond +-5 V (at most 5.9 V) and Newton recovered, against 47,035 and a stop at reltol
  1e-3. The power deck at typical went through (analog 0.621 mW, by hand, 902 s with four
  runs at once; CI-8's whole-modulator runs at reltol 1e-3 with cshunt took 458 to 514 s with
  eight at once). But the edge sweep on it (`signoff sim dev/sweeps.toml modulator_edge`,
  2026-12-25) stopped once in 12: fast, 4 uA, 1 ns edges at 16.50 us.
- That stop, traced: the fatal step was the first after the breakpoint at a rising clock
  edge's start, 300 ps long, and ended with CLK at 1.04 V, where at fast the tail is on and
  the latch already regenerating (OP and ON at -56 and +54 V in the iterate). After a
  breakpoint ngspice limits the step to a tenth of the shorter of the step it had set before
  and the gap to the next breakpoint it knows (its dctran.c), and before an edge that step is
  the 3 ns limit; every rising edge of that run had begun with a 300 ps step, and Newton had
  already run beyond +-5 V at several of them and recovered (712,081 such evaluations in the
  run).
- Fix: reltol 1e-4, and a breakpoint 0.3 ns before each clock edge (benches/channel_bench.inc:
  a pulse source that drives only its own resistor, its edges ending where the clock's begin),
  so the first step into an edge is at most 30 ps. The same fast 4 uA, 1 ns deck then ran
  through with no evaluation beyond +-5 V (density_err 0, by hand under the trace, 71,508 time
  points). On the cluster (three corners, 3 and 5 ns edges, three triangles): 18 of 18 through,
  17 of them with no evaluation beyond +-5 V and one with 15; with the breakpoints at reltol
  1e-3, 7 of 18 stopped (6,928 to 120,619 evaluations beyond +-5 V in each run), so both parts
  are needed. The edge sweep with both (`signoff sim dev/sweeps.toml modulator_edge`, commit
  f3c1df2, 2026-12-25, doc/sweeps.md): 12 of 12 runs through (1, 3 and 5 ns at the three
  corners at 4 uA, and at fast 6 uA), |density_err| at most 0.0039, 929 to 1363 s each with
  six to nine at once. KLU stays: every run above used it.

## A convergence aid changed the whole-modulator circuit (review R-11)
- Seen: cshunt = 10 fF on every node of the whole-modulator decks, absent from the block
  benches that feed the model, slowed the DAC and the comparator there: model_sndr's block
  decks at typical (schematic DAC and comparator, extracted COA, `signoff sim`, 2026-12-25)
  without and with it: DAC delay 9.61 / 13.20 ns, isi -0.112 / -0.229 fC, comparator delay
  1.141 / 1.923 ns, offset 0.31 / 0.34 mV, COA UGF 15.83 / 14.69 MHz.
- Fix: cshunt removed from benches/channel_bench.inc; the nodes carry what they have (junction
  areas in the cells, the COA's extraction, the estimated wire loads between blocks in
  analog/modulator.sp). No node needed more: with reltol 1e-4 every cluster and
  whole-modulator run of the edge sweep and of CI went through without it.

## The phase margin fell when OUTN sourced current (review R-10)
- Seen: coa_loop_load (benches/coa_loop_load.py, extracted COA, `signoff sim`, 2026-12-25):
  with the DC output currents that the loop gives each COA, the worst margin of the two
  integrators was 50.95 / 50.46 deg at typical / slow (integrator 2 at +6 uA, integrator 1
  at +4 uA: 51.5 / 50.8), against 61.0 / 58.8 at no load; -8 uA gave 64 to 67 deg.
- Cause: sourcing, M16 carries more and MFN1 of the floating pair starves, so ZP and ZN are no
  longer held together at the UGF: at +4 uA, 15 MHz, ZP moved 133 deg and ZN 48 deg from X
  (91 and 68 deg at no load; schematic, typical, AC of the loop deck). W's drive
  (M16 from ZN minus M15 from ZP) then lags, and the class-AB gm of M15 + M16 rises with the
  load (81 to 97 uS at +4 uA), so the crossing moves up into that lag.
- Attempt 1 (not kept): 0.23 pF from W to GP2 (GP2 following W at high frequency): worst 50.4
  deg at typical, schematic, unchanged: W's other floating pair was not the cause.
- Attempt 2: 0.46 pF from ZP to ZN (XCZZ): worst 62.3 / 60.7 / no DC point at typical / slow
  / fast (schematic; the bench's DC point at fast was the bench's, below). UGF 0.2 MHz lower.
- Attempt 3 (kept): attempt 2 and the replica stacks at 1.25 uA (the four output pairs'
  standby up by about 1.25, 7 uA per COA); MCPO 5.5 -> 6.5 um long so that M13 keeps 22 mV
  of saturation at slow (-11 mV without). Extracted: worst margin under load 60.57 / 58.13 /
  62.12 deg, no load 62.26 / 59.64 / 63.93 deg, UGF 17.16 / 17.46 / 16.29 MHz, gain 99.3 /
  104.7 / 90.0 dB (typical / slow / fast).

## The loaded loop bench found no DC point (review R-10)
- Seen: coa_loop's circuit with a DC load on each OUTN: the operating point failed every
  stepping at some corner and load (fast -8 uA, then +4 uA, then +8 uA as the deck changed,
  and the unloaded point at fast once the extracted netlist's node order changed), falling to
  ngspice's transient op, whose servo caps of 1 F stay at 0 (N1 at VDD, N2 at VSS: no figure).
  A DC sweep of the load from 0 carried N1 and N2 at VCM all the way: the point exists.
- Tried and not kept: a servo bounded at +-2 uA (tanh), failed also unloaded; OUTP guessed
  where the load puts it, moved the failure to another load; an integrating servo; a PI servo
  with a 3 ms transient op (timestep too small, 7.5 minutes); four starts in one deck
  (guesses at the unloaded solution or vdd/2, Newton first or gmin stepping first): fast +4 uA
  failed from all four.
- Found: the DAC's cross-coupled NOR drivers draw Newton off (the DC point at fast held with
  the DAC replaced by its 2 uA); a nodeset of their static state (GO1, GD2 high, GD1, GO2 low)
  fixed the unloaded point. Nodesets on every node at the exact solution still failed at fast
  +8 uA: the nodes inside the PSP devices can take none.
- Fix: benches/coa_loop_load.py carries the circuit by a 16-step DC sweep of the load (each
  step from the one before, each checked at VCM), then runs coa_loop.sp at the load from the
  first of four starts that holds (every node of the last step; its top-level nodes; those with
  gmin stepping first; the plain guesses). All 24 loaded points of the three corners held;
  which start holds changes with the corner, the load and the extraction.
- Still there: coa_loop.inc keeps `rshunt = 1e12` (1 Tohm from every node, at most 3.5 pA a
  node), an aid that loads every node. Without it (`signoff sim`, a copy of the work tree with this COA,
  2026-12-25) the unloaded DC point at slow failed (N1 1.20 V from VCM, no figure); typical and
  fast held (62.26 and 63.93 deg, as with it). Open: the node that needs it is not found yet.

## VRET moved more than 50 mV in overload
- Seen: `make overload` (schematic COA and bias, 2026-12-25): with saturated COAs pulling up to
  about 12 uA through their OUTP returns, VRET moved 49 / 58 / 61 mV at typical / slow / fast
  (aim 50): the follower MF ran at 26 uA (20 uA pull-up plus the dumps' mean), Rout about
  2.5 kohm.
- Attempt 1: pull-up 40 uA, replica MV4 8 um (1:26 of MF): 35 / 38 / 52 mV, and VRET sat 15 mV
  lower at idle (MV4's density no longer MF's).
- Attempt 2 (kept): pull-up 60 uA (k = 7.5), MV4 6.3 um at MF's density at 66 uA: 31 / 30 / 41
  mV; VRET at idle within 3 mV of before. Cost 40 uA, about 0.13 mW. The sizing script keeps MF
  sized at 26 uA and runs it at I_PULL + 6 uA. CI-14 (dd63e08) met every row with it.

## The ZP-ZN cap at 17.5 um broke TopMetal1 width
- Seen: signoff/coa.toml's DRC on the layout with XCZZ at 17.5 x 17.5 um (2026-12-25): two
  TM1.a errors (width under 1.64 um) where the top-plate strap meets the PCell's TopMetal1.
- Cause: not traced; the PCell places its TopMetal1 inside the plate by a margin that follows
  its TopVia1 grid (0.56 um at 17.5 um), and the strap's join there left a narrow piece.
- Fix: 17.4 um (0.51 um margin), DRC clean (18.3 um was clean too); the simulated 17.5 um and
  the drawn 17.4 um differ by 1% in capacitance.

## The modulator at the crossings timed out
- Seen: `make crossings` on the tree of a9e46f2 (2026-12-25): the five whole-modulator runs hit
  dev/crossings.toml's 10-minute limit (a transient takes 15 to 20 minutes since review R-15's
  step controls).
- Fix: 45 minutes in dev/crossings.toml; not rerun yet (pending: crossings).

## A comment edit in the COA netlist broke the compensation-cap fault patch (CI on 3f0d045)
- Seen: the project's CI on 3f0d045: ppg_adc SIGNOFF FAIL, faults 3 of 4: the planted patch
  coa_comp_cap_size no longer applied ("1 out of 1 hunk FAILED", analog/coa.sp).
- Cause: ee26f3c corrected two comment lines beside XCZN (0.46 to 0.45 pF, "schematic, typical")
  that are the patch's context, and was committed as a comment change without rerunning CI.
- Fix: the patch's context rebased on the new comment lines (`patch --dry-run` applies every
  patch in tests/faults/ on the work tree); from now on a change to a file that a planted patch
  touches is followed by a dry run of that patch before it is committed.

## The comparator's first drawing kicked INP alone through CLKD
- Seen: layout/comparator.py's first drawing (channel 1, bottom up: S, CLKD, INP, INN, the DP/DN
  crossing, VSS), comparator_char on the extracted comparator at typical (`signoff sim
  signoff/comparator.toml`, 2026-12-25): in the alternating +-1 mV run Q stayed low from edge 7
  on (the delay measures found nothing), and INP put 5.8 fC onto VCM in a decision (1.0 fC on the
  schematic).
- Cause: CLKD's track ran beside INP's across the whole row: 3.2 fF from CLKD to INP against
  0.6 fF to INN, so CLKD's 3.3 V step kicked one input alone.
- Fix: channel 1 reordered (CLKD, S, the INP/INN crossing, the DP/DN crossing, VSS): CLKD to INP
  0.75 fF, to INN 0.72 fF; no wrong decision at the three corners.

## The comparator's row failed on the undrawn cells of its bench
- Seen: the first `signoff run signoff/comparator.toml` (2026-12-25): DRC, LVS and pex passed;
  spec failed with "comparator_offset: bias, level_shifter has no layout yet; met on the
  schematic", though the figures (0.33 to 1.55 mV) were the extracted comparator's. Naming the
  row's cell (cell = "comparator") did not change it.
- Cause: signoff judges a row on drawn cells only; comparator_char holds the bias cell (VCM) and
  the level shifter, which are not drawn.
- Fix: benches/comparator_offset.sp, the comparator alone: VCM made as the bias cell makes it (8 uA
  into its rppd and cap_cmim), INN's source and the Q loads as in comparator_char. On the
  schematic it gives comparator_char's offsets to the last digit (0.37 / -0.46 / 1.17 mV,
  typical / slow / fast); the row reads it. Second run: SIGNOFF PASS.

## coa_loop's DC point failed after the reference leg moved into the DAC
- Seen: `signoff sim signoff/ppg_adc.toml coa_loop --corner typical` (extracted COA) on the tree
  with the reference leg moved from bias into dac (the same devices and nets, only the flat
  netlist's order and node names changed): dynamic and true gmin stepping and source stepping
  all failed, the transient op left N1 at 3.04 V (1.39 V from VCM), no figure. The tree before the
  move converged by dynamic gmin stepping (63.92 deg).
- Cause: Newton's path through the DC point depends on the matrix order; the bias lines start
  far from their values and the stiff servo loops of coa_loop follow them. Putting the DAC ahead
  of the bias cell in the deck did not help.
- Fix: a first guess for VBP and VBPC in benches/coa_loop.inc (VDD - 1.83 and VDD - 2.02 V, the
  reference leg's drop at typical), beside the existing ones: 63.92 / 62.36 / 65.00 deg at typical /
  slow / fast, the figures of the tree before the move.

## The DAC's inter-symbol error on its first drawings (extracted)
- Seen: `signoff sim signoff/dac.toml dac_char --corner typical` (extracted DAC, schematic bias) on
  the first drawing of layout/dac.py: isi_fc +0.70 fC (limit 0.78; the schematic gives +0.27),
  min_sum_frac 0.49 (schematic 0.95): for a moment both switches of pair 1 were nearly off.
- Attempt 1 (the first drawing): D and DB on the tracks beside GO1 and GO2 in both steering
  channels (DB-GO1 6.4 fF against D-GD1 1.1 fF): a DB edge lifted GO1, the gate of the switch
  that was on, before GD1 had fallen.
- Attempt 2: the steering channels re-ordered: D and DB kept from the gates' nets by empty tracks
  and quiet nets, each net beside its image. min_sum_frac came back (0.92) but isi_fc rose to
  +2.0 fC; with the two gates of a pair apart (their coupling counts twice, they swing apart)
  +3.78 fC; with each net's drops as long as its image's (GO1 / GD1 20.9 / 22.3 fF became 22.2 /
  22.4 fF) +2.95 fC. Cause, found by taking capacitors out of the extracted netlist by hand
  (ngspice on copies of the run): without the 1.3 fF between the switching nets and IREF, VBP and
  VBPC the same drawing gave +0.76 fC. The IREF clamp MDI sat on the NMOS row's axis and its IREF
  track ran beside GO1 and GD2, which fall together at a rise of D: every edge kicked the
  reference leg's high-impedance node, moved VBP and with it IDAC1 for tens of ns.
- Attempt 3 (kept): MDI at the NMOS row's right end and the OUT2 sink at its left end, so that
  IREF's track and column stay away from the drivers (IREF to any switching net 0.04 fF); the
  drivers' devices reflected so that their drains face the axis (gate nets 17.6 to 20.5 fF, from
  22 to 26): isi_fc -0.18 fC and min_sum_frac 0.948 at typical; -0.45 / -0.13 fC at slow / fast
  (`signoff run signoff/dac.toml`).
- Kept from it: a high-impedance bias node (IREF, VBP, VBPC) gets no track beside a switching net;
  a charge of 1 fC x 3.3 V on IREF is worth more than the whole isi budget.

## The DAC's row on the DAC alone missed on its own bench
- Seen: `signoff sim signoff/dac.toml dac_isi` (extracted DAC, benches/dac_isi.sp: the DAC the
  only cell, its bias lines made by the bench) gave isi -3.07 to -1.07 fC over the corners
  (limit +-0.78), while dac_char with the bias cell's schematic gave -0.18 / -0.45 / -0.13 fC on
  the same drawing; signoff run signoff/dac.toml: SIGNOFF FAIL.
- Attempt 1: VBP and VBPC loaded by 0.3 pF each, in place of the bias cell's copies. The copies'
  gates (three degenerated PMOS copies, about 3 pF in all) hold VBP against D's edges in the
  channel; the bench now draws the three copies as analog/bias.sp does, drains on bench levels:
  -1.85 fC at typical, still a miss.
- Attempt 2: the dumps on an ideal source 5 mV below OUT1 and the X level with its sign slipped:
  `VXO xl xlev -0.165` put OUT1 and OUT2 165 mV above VCM, 330 mV above where the COAs hold them
  (the bench printed x_vcm_mv = +165 and nothing refused it). Hand runs of the generated deck at
  typical (ngspice on copies): the dumps at OUT1's level -0.25 fC, the bias cell itself on VBN,
  VBNC, VBP and VBPC -1.85 fC: not the bias lines, but the terminals. With the steering switches'
  sources 330 mV higher the make-before-break overlap read 7.5 ns (dac_char: 4.2 ns).
- Attempt 3 (kept): the X level's sign mended (OUT1 165 mV below VCM), a check that refuses a
  figure unless X sits 165 mV below VCM, and VRET as the bias cell's follower leaves it (X's level
  less 6 mV behind 1 kohm and 20 pF, the follower's output resistance at 66 uA and its hold-up
  cap: VRET meets X at the dumps' mean 6 uA). isi -0.25 / -0.10 / -0.28 fC at typical / slow /
  fast, overlap 4.1 / 5.7 / 3.5 ns, dac_char's figures within 0.35 fC. The sign was the miss:
  with it mended and the dumps still on an ideal source 5 mV below OUT1, a hand run at typical
  gave -0.44 fC and 4.1 ns.
- Kept from it: a bench that makes a level prints it and refuses a figure when it is not the
  level it meant to make.

## The model voided the planted DAC fault's runs on a gmin rung
- Seen: the planted fault dac_source_min_length with the DAC extracted (a patched copy, the DAC
  redrawn from the patched netlist, model_sndr at fast): the model's DAC deck stopped on
  "Warning: Dynamic gmin stepping failed", model_sndr exited 1, and the sndr row had no figure,
  which counts as no catch. The deck had its figures: ngspice went on to source stepping, which
  completed, at every DC point (IDAC1 9.29 uA).
- Cause: model/blocks.py voided a run on any log line with "failed" in it, which also takes the
  rungs of ngspice's DC ladder (dynamic gmin, true gmin, then source stepping). The unpatched
  extracted DAC needs dynamic gmin stepping at each point too, and gets it.
- Fix: model/blocks.py's log_problem takes a failed gmin rung as a step, not a stop, when the
  ladder ends in a completed source stepping (as many completed source steppings as failed true
  gmin rungs); "source stepping failed", "Transient op started" (ngspice's fallback, whose point
  is where a ramp ended), "aborted" and every other "failed" line still void the run
  (tests/test_log_problem.py). The patched copy then gave model_sndr 68.85 dB at fast (75.36
  unpatched): caught.

## CI over 60 minutes with the DAC and the comparator drawn (CI-16)
- Seen: CI-16 (`.ci/run` on a clean clone of 55fa62e) gave SIGNOFF PASS for all four
  configurations in 3646 s, over the hour that the DAC's and comparator's layout work allows:
  signoff/dac.toml's row (5.4 min) ran before the channel's, the channel's rows took 2697 s (2269
  in CI-15; dac_char on the extracted DAC took 369 to 513 s a corner; where else the time went was
  not traced), and its faults 542 s (240), led by the planted short IDAC1 source, whose
  model_sndr ran its five block decks one after another at three corners.
- Fix: `make signoff` runs the four configurations side by side, each into its own log, printed
  in turn; model/blocks.py runs the model's five independent decks on two workers (one ngspice
  thread each; model_sndr at typical 140 s, the same 75.731 dB). CI-17 (ca4c2e6): 2541 s, every
  figure the same as CI-16's.

## The planted DAC faults' builds stopped in the project's CI: the kit's PCell library races
- Seen: the project's CI on 64bf4c4 (2164 s, exit 2): signoff/ppg_adc.toml's faults check gave
  "the fault's build failed" for dac_source_min_length_noise and dac_source_min_length_sndr
  (`make -B build/gds/dac.gds` in each patched copy, exit 1); coa_comp_cap_size's build, run
  beside them, went through. The same commit passed in CI-18 here, and the patched DAC built
  40 times of 40 one at a time.
- Cause: the kit's PCell library (sg13g2_pycell_lib, imported by layout/kit.py) writes each
  preprocessed PCell module to tempfile.gettempdir()/NAME_pre.py under a fixed name, runs it and
  removes it. The sign-off builds its faults' copies side by side, so two or three layout builds
  import the library at once, and one removes a file that another is about to run or remove
  ("FileNotFoundError: '/tmp/bondpad_code_pre.py'", then the library's sys.exit(1)). Three copies
  of the patched project drawing the DAC at once, 15 times: 3 of 45 builds stopped this way.
- Fix: layout/kit.py gives each build a temporary folder of its own (tempfile.tempdir set to a
  fresh mkdtemp folder before the import, removed at exit). The same test, 20 times: 0 of 60
  stopped, nothing left in /tmp, and the three GDS polygon for polygon as before. CI-19 and
  CI-20 (clean clones of 10f1d26 and ddcbd01): faults 4 of 4 caught, every figure CI-17's.

## The crossings simulated the DAC and the comparator as schematics after they were drawn
- Seen: a `make crossings` run started after the DAC and the comparator were drawn printed
  "Schematic of bias, dac, comparator, level_shifter" under coa_loop_load: dev/crossings.toml
  (and dev/sweeps.toml) gave only the COA its layout, while signoff/ppg_adc.toml gave all three.
- Cause: the drawn blocks' layout keys went into the sign-off configuration alone; the
  design-time configurations kept their COA-only list, and measure/sweeps.py recognised only
  the COA's extracted netlist.
- Fix: both design-time configurations give the DAC and the comparator their layouts; the run
  was stopped and started again (commit f32ef8a, every run through, "Crossings of the
  specification's ranges"). measure/sweeps.py names every extracted cell in its netlist column
  and leaves each out of its circuit comparison (tests/test_sweeps_netlist.py).
