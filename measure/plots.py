#!/usr/bin/env python3
"""Datasheet plots from the benches' wrdata files (generator of doc/plots/coa_gain_phase.png
and doc/plots/input_noise.png; make coa-gain-phase-plot, make input-noise-plot, mk/plots.mk).

    python3 measure/plots.py coa-ac OUT.png --run TEXT LABEL=RUNDIR [LABEL=RUNDIR ...]
    python3 measure/plots.py noise  OUT.png --run TEXT LABEL=RUNDIR [LABEL=RUNDIR ...]

coa-ac reads RUNDIR/coa_ac.dat from benches/coa_ac_plot.sp (frequency, gain in dB, phase in
degrees); noise reads RUNDIR/noise.dat from benches/noise_plot.sp (frequency, input-referred
density in A/sqrt(Hz)). Both are ngspice wrdata text with wr_singlescale and wr_vecnames (one
header line of names). --run names the run in the title. Each curve's label gets the figure
that this script computes from the data (gain at 10 Hz, UGF and phase there), so that the plot
can be checked against the bench's printed figure; the noise curves carry the bench's own
in_rms_na (ngspice's inoise_total, the figure the specification's row reads) beside the
trapezoid integral of the plotted density. Missing, garbled or short
data stops the script with a non-zero exit.
"""
import argparse
import textwrap
import pathlib
import re
import sys

import numpy as np


class PlotDataError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file with one scale column and one header line of vector names.

    names: the vectors expected after the scale column, in order. Returns (scale, {name: array}).
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotDataError(f"{path}: no such file")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if not lines:
        raise PlotDataError(f"{path}: empty")
    head = lines[0].split()
    if len(head) != len(names) + 1 or [h.lower() for h in head[1:]] != [n.lower() for n in names]:
        raise PlotDataError(f"{path}: header {head}, expected a scale and {names}")
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        f = ln.split()
        if len(f) != len(names) + 1:
            raise PlotDataError(f"{path}:{n}: {len(f)} columns, not {len(names) + 1}")
        try:
            rows.append([float(x) for x in f])
        except ValueError:
            raise PlotDataError(f"{path}:{n}: not numbers") from None
    a = np.array(rows)
    if a.shape[0] < 10:
        raise PlotDataError(f"{path}: {a.shape[0]} points, too few for a curve")
    if not np.all(np.diff(a[:, 0]) > 0):
        raise PlotDataError(f"{path}: frequency does not rise")
    if not np.all(np.isfinite(a)):
        raise PlotDataError(f"{path}: not finite")
    return a[:, 0], {nm: a[:, k + 1] for k, nm in enumerate(names)}


def unity_crossing(f, gain_db):
    """First frequency where gain_db falls through 0 dB (linear in dB against log f)."""
    f = np.asarray(f, float)
    g = np.asarray(gain_db, float)
    idx = np.nonzero((g[:-1] > 0) & (g[1:] <= 0))[0]
    if idx.size == 0:
        raise PlotDataError("the gain never falls through 0 dB")
    k = idx[0]
    lf0, lf1 = np.log10(f[k]), np.log10(f[k + 1])
    t = g[k] / (g[k] - g[k + 1])
    return 10 ** (lf0 + t * (lf1 - lf0))


def value_at(f, y, f0):
    """y at f0, linear against log f."""
    f = np.asarray(f, float)
    if not f[0] <= f0 <= f[-1]:
        raise PlotDataError(f"{f0:g} Hz is outside the data ({f[0]:g} to {f[-1]:g} Hz)")
    return float(np.interp(np.log10(f0), np.log10(f), np.asarray(y, float)))


def integrated_rms(f, density, f_lo=100.0, f_hi=20e3):
    """rms of a density (unit/sqrt(Hz)) over the data's points within f_lo..f_hi, by the
    trapezoid rule on density^2, as ngspice's inoise_total sums them. A sweep by points a
    decade ends on its last point below f_hi (19.95 kHz at 50 a decade): the data must reach
    f_lo and come within one step of f_hi, and nothing is extrapolated."""
    f = np.asarray(f, float)
    d = np.asarray(density, float)
    step = f[-1] / f[-2] if f.size > 1 else np.inf
    if f[0] > f_lo * (1 + 1e-9) or f[-1] * step < f_hi * (1 - 1e-9):
        raise PlotDataError(f"the data ({f[0]:g} to {f[-1]:g} Hz) does not cover {f_lo:g} to {f_hi:g} Hz")
    if np.any(d < 0):
        raise PlotDataError("a negative noise density")
    m = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    ff, dd = f[m], d[m]
    return float(np.sqrt(np.sum(0.5 * (dd[1:] ** 2 + dd[:-1] ** 2) * np.diff(ff))))


def bench_figure(log, name):
    """The last "name = number" that a bench printed in its run.log."""
    log = pathlib.Path(log)
    if not log.is_file():
        raise PlotDataError(f"{log}: no such file")
    got = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log.read_text(errors="replace"), re.M)
    if not got:
        raise PlotDataError(f"{log}: no {name}")
    return float(got[-1])


def parse_runs(items):
    runs = []
    for it in items:
        if "=" not in it:
            raise PlotDataError(f"{it}: expected LABEL=RUNDIR")
        label, d = it.split("=", 1)
        runs.append((label, pathlib.Path(d)))
    if not runs:
        raise PlotDataError("no runs")
    return runs


def title(what, run_text, width=105):
    """What the plot is, then the run, wrapped to the figure's width."""
    return "\n".join(textwrap.wrap(what, width) + textwrap.wrap(run_text, width))


def plot_coa_ac(runs, out, run_text):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ag, ap) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for label, d in runs:
        f, v = read_wrdata(d / "coa_ac.dat", ["aidb", "aiph"])
        ugf = unity_crossing(f, v["aidb"])
        ph = value_at(f, v["aiph"], ugf)
        g10 = value_at(f, v["aidb"], 10.0)
        txt = f"{label}: {g10:.1f} dB at 10 Hz, UGF {ugf / 1e6:.1f} MHz, phase {ph:.0f} deg there"
        ag.semilogx(f, v["aidb"], lw=1.2, label=txt)
        ap.semilogx(f, v["aiph"], lw=1.2, label=label)
        print(f"{label}: dc_gain_db = {g10:.2f}  ugf_mhz = {ugf / 1e6:.3f}  ph_ugf_deg = {ph:.1f}")
    ag.axhline(0, color="0.5", lw=0.6)
    ag.set_ylabel("|i(OUTN)/i(X)| (dB)")
    ag.legend(fontsize=7, loc="lower left")
    ag.grid(True, which="both", lw=0.3)
    ap.set_ylabel("phase (deg)")
    ap.set_xlabel("frequency (Hz)")
    ap.grid(True, which="both", lw=0.3)
    ap.legend(fontsize=7, loc="lower left")
    ag.set_title(title("COA1 open-loop current gain and phase, loaded as integrator 1, extracted COA (layout)",
                       run_text), fontsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=80)


def plot_noise(runs, out, run_text):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(1, 1, figsize=(7, 4))
    for label, d in runs:
        f, v = read_wrdata(d / "noise.dat", ["inoise_spectrum"])
        rms = integrated_rms(f, v["inoise_spectrum"])
        bench = bench_figure(d / "run.log", "in_rms_na")
        ax.loglog(f, v["inoise_spectrum"] * 1e12, lw=1.2,
                  label=f"{label}: {bench:.3f} nA rms (ngspice inoise_total); density's integral {rms * 1e9:.3f} nA")
        print(f"{label}: in_rms_na = {bench:.4f} (bench)  {rms * 1e9:.4f} (trapezoid on the density, "
              f"{f[0]:.0f} Hz to {f[-1] / 1e3:.2f} kHz)")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred current noise (pA/sqrt(Hz))")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    ax.set_title(title("Channel input-referred current noise density at 4 uA, DAC held on (.noise estimate); "
                       "extracted COA (layout), other blocks schematic", run_text), fontsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=80)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("kind", choices=["coa-ac", "noise"])
    ap.add_argument("out", type=pathlib.Path)
    ap.add_argument("--run", required=True, help="the run, as the title names it")
    ap.add_argument("runs", nargs="+", help="LABEL=RUNDIR")
    a = ap.parse_args(argv)
    try:
        runs = parse_runs(a.runs)
        if a.kind == "coa-ac":
            plot_coa_ac(runs, a.out, a.run)
        else:
            plot_noise(runs, a.out, a.run)
    except PlotDataError as e:
        print(f"measure/plots.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
