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
