"""Recovery of the modulator after overload: ones-density in a window of clocks after a step.

The overload bench (benches/overload.sp) drives 12 uA, over full scale, until t_step and 4 uA
after it. The bitstream is read as measure/density.py reads it (DOUT on CLKL's falling edge);
the window starts `skip` clocks after the first sample past t_step and counts `count` clocks.
Prints `recovery_density = ..` and `recovery_err = ..` (minus iin / 8 uA), and `bits_after = ..`.

    python3 -m measure.overload [WAVEFILE] --t-step 70u --iin 4u [--skip 64 --count 128]
"""
import argparse
import os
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


def main(argv=None):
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
