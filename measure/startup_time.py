"""Start-up time of the modulator: from the end of the supply ramp to correct density.

The bitstream is read as measure/density.py reads it: DOUT sampled on each falling edge
of CLKL. Only bits sampled after t0 (the end of the supply ramp) count; bit 0 is the
first of them.

Definition. The input share is s = iin / 8 uA. A window is 64 consecutive bits; it is
good when its ones-density lies within tol = 0.02 + 1/64 of s (0.02 is the density row's
limit, 1/64 the grain of one window). The start-up clock k is the first bit after which
every later window is good: every window that starts at bit k or later (one window for
each start bit, up to the last full window of the run) is good. Then

    startup_us  the sampling time of bit k, from t0
    ready_us    the sampling time of bit k + 63, from t0: the first good window is complete
    clocks      k
    windows     how many windows, all good, were checked from bit k on
    tail_density_err  ones-density of bits k to the end, minus s
    first_toggle_us   the sampling time of the first bit that differs from bit 0, from t0:
                      when the loop first leaves the rail it starts on (none: it never did)

The run has settled only if at least --confirm windows (default 256) were checked after
k; otherwise it prints settled = 0 with last_bad_us, the start of the last bad window, and
no start-up time. At the range's edges one window cannot tell a running loop from a
railed one (at 0.1 uA a window of zeros is within tol of s = 0.0125): tail_density_err
over several hundred clocks and the integrator states of the run say which it is.

Command line (a bench's post script):
    python3 -m measure.startup_time [WAVEFILE] [--iin 4u] [--t0 10u] [--vth 0.6]
        [--window 64] [--tol 0.035625] [--confirm 256]
(defaults: $SIGNOFF_DIR/wave.dat and $SIGNOFF_IIN). WAVEFILE is ngspice `wrdata` text with
columns time, v(clkl), time, v(dout). Exits non-zero on missing, garbled or too short
input.
"""
import argparse
import os
import sys

import numpy as np

from measure.density import FULL_SCALE, DensityError, parse_si, read_wave, sample_times_bits

WINDOW = 64
TOL = 0.02 + 1.0 / 64
CONFIRM = 256
T0 = 10e-6


def window_densities(bits, window=WINDOW):
    """Ones-density of every full window, one for each start bit."""
    bits = np.asarray(bits, dtype=float)
    c = np.concatenate(([0.0], np.cumsum(bits)))
    return (c[window:] - c[:-window]) / window


def startup(bits, share, window=WINDOW, tol=TOL, confirm=CONFIRM):
    """Start-up clock of a bitstream, as a dict (see the module's definition).

    settled is False when fewer than `confirm` good windows follow the last bad one."""
    bits = np.asarray(bits)
    if not np.all((bits == 0) | (bits == 1)):
        raise DensityError("bits are not 0/1")
    if bits.size < window + confirm:
        raise DensityError(f"{bits.size} bits, need at least {window + confirm}")
    d = window_densities(bits, window)
    bad = np.nonzero(np.abs(d - share) > tol + 1e-12)[0]
    k = int(bad[-1]) + 1 if bad.size else 0
    windows = d.size - k
    toggles = np.nonzero(bits != bits[0])[0]
    out = {"clocks": k, "windows": windows, "settled": windows >= confirm,
           "last_bad": int(bad[-1]) if bad.size else None,
           "first_toggle": int(toggles[0]) if toggles.size else None}
    if windows > 0:
        out["tail_density_err"] = float(bits[k:].mean() - share)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="start-up time of a modulator run")
    ap.add_argument("wave", nargs="?", default=None, help="default: $SIGNOFF_DIR/wave.dat")
    ap.add_argument("--iin", default=os.environ.get("SIGNOFF_IIN"),
                    help="input current, e.g. 0.1u (default: $SIGNOFF_IIN)")
    ap.add_argument("--t0", default="10u", help="end of the supply ramp (default 10u)")
    ap.add_argument("--vth", type=float, default=0.6, help="logic threshold of DOUT/CLKL")
    ap.add_argument("--window", type=int, default=WINDOW)
    ap.add_argument("--tol", type=float, default=TOL)
    ap.add_argument("--confirm", type=int, default=CONFIRM)
    a = ap.parse_args(argv)
    if a.wave is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("startup_time: no wave file and no $SIGNOFF_DIR", file=sys.stderr)
            return 2
        a.wave = os.path.join(os.environ["SIGNOFF_DIR"], "wave.dat")
    if a.iin is None:
        print("startup_time: no --iin and no $SIGNOFF_IIN", file=sys.stderr)
        return 2
    try:
        share = parse_si(a.iin) / FULL_SCALE
        t0 = parse_si(a.t0)
        if not 0.0 <= share <= 1.0:
            raise DensityError(f"input {a.iin} is outside 0 to 8 uA")
        t, clk, dout = read_wave(a.wave)
        if t[-1] <= t0:
            raise DensityError(f"the run ends at {t[-1]:.3e} s, before t0 = {t0:.3e} s")
        tb, bits = sample_times_bits(t, clk, dout, a.vth)
        keep = tb > t0
        tb, bits = tb[keep], bits[keep]
        r = startup(bits, share, a.window, a.tol, a.confirm)
    except (DensityError, ValueError) as e:
        print(f"startup_time: {e}", file=sys.stderr)
        return 2
    print(f"startup_bits = {bits.size}")
    if r["first_toggle"] is not None:
        print(f"first_toggle_us = {(tb[r['first_toggle']] - t0) * 1e6:.4f}")
    print(f"settled = {int(r['settled'])}")
    if r["settled"]:
        k = r["clocks"]
        print(f"startup_us = {(tb[k] - t0) * 1e6:.4f}")
        print(f"ready_us = {(tb[k + a.window - 1] - t0) * 1e6:.4f}")
        print(f"startup_clocks = {k}")
        print(f"windows_good = {r['windows']}")
        print(f"tail_density_err = {r['tail_density_err']:.6f}")
    else:
        print(f"last_bad_us = {(tb[r['last_bad']] - t0) * 1e6:.4f}")
        print(f"windows_good = {r['windows']}")
        print(f"startup_time: not settled: {r['windows']} good windows after the last bad "
              f"one, {a.confirm} needed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
