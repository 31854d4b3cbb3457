"""Ones-density of the modulator's bitstream.

The bitstream is read as the decimator reads it: DOUT (1.2 V logic) sampled on each
falling edge of CLKL, half a period after the comparator decided on CLK rising. The
specification's figure is the ones-density over 256 clocks after 64 settling clocks,
minus the input as a share of the 8 uA full scale.

Command line (a bench's post script):
    python3 -m measure.density [WAVEFILE] [--iin 4u] [--vth 0.6]
(defaults: $SIGNOFF_DIR/wave.dat and $SIGNOFF_IIN, as signoff sets them for a post script)
WAVEFILE is ngspice `wrdata` text with columns time, v(clkl), time, v(dout) (a header
line of names is allowed). Prints `density = ..`, `density_err = ..` and `bits = ..`;
exits non-zero on missing, garbled or too short input.
"""
import argparse
import os
import pathlib
import sys

import numpy as np

SETTLE = 64
COUNT = 256
FULL_SCALE = 8e-6
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class DensityError(ValueError):
    pass


def parse_si(text):
    t = str(text).strip().lower()
    for suf in sorted(SI, key=len, reverse=True):
        if t.endswith(suf):
            return float(t[: -len(suf)]) * SI[suf]
    return float(t)


def read_wave(path):
    """time, clk, dout arrays from a wrdata file (time, v(clk), time, v(dout))."""
    p = pathlib.Path(path)
    if not p.exists():
        raise DensityError(f"{path}: missing")
    rows = []
    for n, line in enumerate(p.read_text().splitlines(), start=1):
        f = line.split()
        if not f:
            continue
        try:
            vals = [float(x) for x in f]
        except ValueError:
            if n == 1:
                continue  # the header of vector names
            raise DensityError(f"{path}:{n}: not numbers: {line[:60]!r}") from None
        if len(vals) != 4:
            raise DensityError(f"{path}:{n}: {len(vals)} columns, not 4")
        rows.append(vals)
    if not rows:
        raise DensityError(f"{path}: no samples")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise DensityError(f"{path}: non-finite samples")
    if np.any(np.diff(a[:, 0]) < 0):
        raise DensityError(f"{path}: time runs backwards")
    return a[:, 0], a[:, 1], a[:, 3]


def sample_times_bits(t, clk, dout, vth):
    """(times, bits): the times of CLK's falling crossings of vth, and DOUT there as 0/1
    (interpolated at each crossing)."""
    above = clk > vth
    idx = np.nonzero(above[:-1] & ~above[1:])[0]
    f = (clk[idx] - vth) / (clk[idx] - clk[idx + 1])
    tc = t[idx] + f * (t[idx + 1] - t[idx])
    bits = (np.interp(tc, t, dout) > vth).astype(int)
    return tc, bits


def sample_bits(t, clk, dout, vth):
    """DOUT at each falling crossing of CLK through vth, as 0/1."""
    return sample_times_bits(t, clk, dout, vth)[1]


def density(bits, settle=SETTLE, count=COUNT):
    bits = np.asarray(bits)
    if bits.size < settle + count:
        raise DensityError(f"{bits.size} bits, need {settle + count}")
    if not np.all((bits == 0) | (bits == 1)):
        raise DensityError("bits are not 0/1")
    return float(bits[settle: settle + count].mean())


def density_err(bits, iin, full_scale=FULL_SCALE, settle=SETTLE, count=COUNT):
    return density(bits, settle, count) - iin / full_scale


def main(argv=None):
    ap = argparse.ArgumentParser(description="ones-density of a modulator run")
    ap.add_argument("wave", nargs="?", default=None,
                    help="default: $SIGNOFF_DIR/wave.dat")
    ap.add_argument("--iin", default=os.environ.get("SIGNOFF_IIN"),
                    help="input current, e.g. 4u (default: $SIGNOFF_IIN)")
    ap.add_argument("--vth", type=float, default=0.6, help="logic threshold of DOUT/CLKL")
    a = ap.parse_args(argv)
    if a.wave is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("density: no wave file and no $SIGNOFF_DIR", file=sys.stderr)
            return 2
        a.wave = os.path.join(os.environ["SIGNOFF_DIR"], "wave.dat")
    if a.iin is None:
        print("density: no --iin and no $SIGNOFF_IIN", file=sys.stderr)
        return 2
    try:
        t, clk, dout = read_wave(a.wave)
        bits = sample_bits(t, clk, dout, a.vth)
        d = density(bits)
        err = d - parse_si(a.iin) / FULL_SCALE
    except (DensityError, ValueError) as e:
        print(f"density: {e}", file=sys.stderr)
        return 2
    print(f"bits = {bits.size}")
    print(f"density = {d:.6f}")
    print(f"density_err = {err:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
