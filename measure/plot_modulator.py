#!/usr/bin/env python3
"""Plot a modulator run: the bitstream and the integrator states (N1, N2 about VCM).

    python3 measure/plot_modulator.py RUNDIR OUT.png
RUNDIR holds the modulator bench's wave.dat (time, v(clkl), time, v(dout)) and
states.dat (time, v(n1), time, v(n2), time, v(vcm), time, v(x1)).
"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import density as dm  # noqa: E402


def read_cols(path, ncols):
    rows = []
    for n, line in enumerate(pathlib.Path(path).read_text().splitlines()):
        f = line.split()
        try:
            v = [float(x) for x in f]
        except ValueError:
            if n == 0:
                continue
            raise SystemExit(f"{path}:{n + 1}: not numbers")
        if len(v) != ncols:
            raise SystemExit(f"{path}:{n + 1}: {len(v)} columns, not {ncols}")
        rows.append(v)
    if not rows:
        raise SystemExit(f"{path}: no samples")
    return np.array(rows)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    run, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    t, clk, dout = dm.read_wave(run / "wave.dat")
    bits = dm.sample_bits(t, clk, dout, 0.6)
    d = dm.density(bits)
    s = read_cols(run / "states.dat", 8)
    ts, n1, n2, vcm = s[:, 0] * 1e6, s[:, 1], s[:, 3], s[:, 5]
    fig, ax = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    tb = (np.arange(bits.size) + 1) * 195.3125e-3
    ax[0].step(tb, bits, where="post", lw=0.7)
    ax[0].axvspan(64 * 0.1953125, 320 * 0.1953125, color="0.92")
    ax[0].set_ylabel("bit")
    ax[0].set_title(f"{run.name}: ones-density {d:.4f} over 256 clocks after 64", fontsize=9)
    ax[1].plot(ts, n1 - vcm, lw=0.7, label="N1 - VCM")
    ax[1].plot(ts, n2 - vcm, lw=0.7, label="N2 - VCM")
    ax[1].set_ylabel("V")
    ax[1].set_xlabel("time (us)")
    ax[1].legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=90)
    print(f"density = {d:.6f}")
    print(f"plot: {out}")


if __name__ == "__main__":
    main()
