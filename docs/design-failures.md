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
- Seen: eight ngspice runs started together, over a helper's share of the cores.
- Fix: for design-time mismatch runs, the generated deck is run by seed, two at a time;
  signoff's own mismatch rows keep their parallel runs.
