"""Recovery of the modulator after overload: ones-density in a window of clocks after a step.

The overload bench (benches/overload.sp) drives 12 uA, over full scale, until t_step and 4 uA
after it. The bitstream is read as measure/density.py reads it (DOUT on CLKL's falling edge);
the window starts `skip` clocks after the first sample past t_step and counts `count` clocks.
Prints `recovery_density = ..` and `recovery_err = ..` (minus iin / 8 uA), and `bits_after = ..`.

    python3 -m measure.overload [WAVEFILE] --t-step 70u --iin 4u [--skip 64 --count 128]

`table` reads the runs that `make overload` left (signoff sim dev/channel.toml overload --out
build/sweeps/overload; spec/overload/CORNER/ with run.log, the deck's figures, and post.log,
this script's) and writes one line a corner. It measures nothing: a run that stopped is
tabled as stopped; a run that is missing, or ended with no stop message and without its
figures, can't be read and the command exits 2 and writes nothing.

    python3 -m measure.overload table [RUNDIR] [--corners typical,slow,fast] [--out FILE]
"""
import argparse
import os
import pathlib
import sys

import numpy as np

from measure.density import FULL_SCALE, DensityError, parse_si, read_wave, sample_times_bits


def window_density(times, bits, t_step, skip, count):
    """Density of `count` bits starting `skip` bits after the first sample past t_step."""
    after = np.nonzero(np.asarray(times) > t_step)[0]
    if after.size < skip + count:
        raise DensityError(f"{after.size} bits after the step, need {skip + count}")
    k = after[0] + skip
    return float(np.asarray(bits)[k: k + count].mean()), int(after.size)


# the figures a finished run must have (benches/overload.sp's echoes, then this script's)
TABLE_FIGS = ["recovery_err", "idd_run_ua", "idd_over_ratio", "idd_stop_ratio", "n1_dev_v",
              "n2_dev_v", "vret_dev_mv", "vcm_dev_mv", "vbn_dev_mv", "vbp_dev_mv"]
HEAD = ("| corner | recovery_err | running current (uA) | over full scale / clock stopped "
        "(x running) | N1 / N2 from VCM (V) | VRET / VCM / VBN / VBP moved (mV) |")


def read_overload_run(d):
    """{'stop': str or None, 'figs': {...}} of one run folder. No run time: signoff writes a
    run's files when it queues it, not when its ngspice starts."""
    from measure.sweeps import figures, find_stop
    d = pathlib.Path(d)
    log = d / "run.log"
    if not log.exists():
        raise DensityError(f"{d}: no run (run.log missing)")
    text = log.read_text(errors="replace")
    figs = figures(text)
    post = d / "post.log"
    if post.exists():
        figs.update(figures(post.read_text(errors="replace")))
    stop = find_stop(text)
    missing = [k for k in TABLE_FIGS if k not in figs]
    if stop is None and missing:
        raise DensityError(f"{d}: no stop message and no {', '.join(missing)}")
    return {"stop": stop, "figs": figs}


def table_line(corner, r):
    f = r["figs"]
    if r["stop"]:
        return f"| {corner} | stopped: {r['stop']} | | | | |"
    return (f"| {corner} | {f['recovery_err']:+.4f} | {f['idd_run_ua']:.1f} | "
            f"{f['idd_over_ratio']:.2f} / {f['idd_stop_ratio']:.2f} | "
            f"{f['n1_dev_v']:.2f} / {f['n2_dev_v']:.2f} | {f['vret_dev_mv']:.0f} / "
            f"{f['vcm_dev_mv']:.0f} / {f['vbn_dev_mv']:.0f} / {f['vbp_dev_mv']:.0f} |")


def table(rundir, corners, stamp=None):
    lines = ["Overload (benches/overload.sp, dev/channel.toml, schematic; make overload): 4, 0.1, "
             "7.9, 12 (over full scale) and 4 uA, then the clock stopped. Aims: recovery_err 0 "
             "64 clocks after the step, supply current at most 1.5 times the running one, N1 "
             "within 0.6 V of VCM at 0.1 and 7.9 uA, VRET within 50 mV.", ""]
    if stamp is not None and stamp.exists():
        lines += ["Run: " + "; ".join(x.strip() for x in stamp.read_text().splitlines()
                                      if x.strip()), ""]
    lines += [HEAD, "|---|---|---|---|---|---|"]
    for c in corners:
        lines.append(table_line(c, read_overload_run(rundir / "spec" / "overload" / c)))
    return "\n".join(lines) + "\n"


def main_table(argv):
    ap = argparse.ArgumentParser(prog="measure.overload table",
                                 description="table of the overload runs")
    ap.add_argument("rundir", nargs="?", default="build/sweeps/overload")
    ap.add_argument("--corners", default="typical,slow,fast")
    ap.add_argument("--stamp", default=None, help="default: RUNDIR.stamp (mk/sweeps.mk)")
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    rundir = pathlib.Path(a.rundir)
    stamp = pathlib.Path(a.stamp) if a.stamp else rundir.with_name(rundir.name + ".stamp")
    try:
        text = table(rundir, [c for c in a.corners.split(",") if c], stamp)
    except (DensityError, OSError, KeyError) as e:
        print(f"overload: {e}", file=sys.stderr)
        return 2
    if a.out:
        pathlib.Path(a.out).write_text(text)
    print(text, end="")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["table"]:
        return main_table(argv[1:])
    ap = argparse.ArgumentParser(description="density after an overload step")
    ap.add_argument("wave", nargs="?", default=None, help="default: $SIGNOFF_DIR/wave.dat")
    ap.add_argument("--t-step", required=True, help="time of the step back into range, e.g. 70u")
    ap.add_argument("--iin", required=True, help="input after the step, e.g. 4u")
    ap.add_argument("--skip", type=int, default=64)
    ap.add_argument("--count", type=int, default=128)
    ap.add_argument("--vth", type=float, default=0.6)
    a = ap.parse_args(argv)
    if a.wave is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("overload: no wave file and no $SIGNOFF_DIR", file=sys.stderr)
            return 2
        a.wave = os.path.join(os.environ["SIGNOFF_DIR"], "wave.dat")
    try:
        t, clk, dout = read_wave(a.wave)
        times, bits = sample_times_bits(t, clk, dout, a.vth)
        d, n = window_density(times, bits, parse_si(a.t_step), a.skip, a.count)
        err = d - parse_si(a.iin) / FULL_SCALE
    except (DensityError, ValueError) as e:
        print(f"overload: {e}", file=sys.stderr)
        return 2
    print(f"bits_after = {n}")
    print(f"recovery_density = {d:.6f}")
    print(f"recovery_err = {err:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
