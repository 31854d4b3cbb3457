"""Records too long for CI, on the real-number model (make targets of mk/model.mk).

The block figures of a corner come from that corner's model_sndr run, made by the same
make invocation (`signoff sim ... model_sndr --corner C` writes figures.json in its run
folder); `worst` picks the corner of lowest sndr_db among those runs. Each record runs
model/ppg_channel_model.sv in Verilator (noise seed 1; Icarus gives the same bits) and writes its results as text:

    python3 -m model.records worst FIG_typical.json FIG_slow.json FIG_fast.json --out W.json
    python3 -m model.records sweep W.json --out sweep.csv        SNDR vs level, -60..0 dBFS
    python3 -m model.records spectrum W.json --out spectrum.csv  2^18 bits at -6 dBFS
    python3 -m model.records tone W.json --ftone 7000 --out tone.txt
    python3 -m model.records plots sweep.csv spectrum.csv --outdir doc/plots

A run that fails prints the failure into the record and the command exits non-zero.
"""
import argparse
import csv
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import sndr as sm  # noqa: E402
from model import blocks, run_model  # noqa: E402

FS = sm.FS
FULL = 8e-6
WORK = ROOT / "build/model/records"


def load(path):
    d = json.loads(pathlib.Path(path).read_text())
    return d, blocks.model_params(d["figures"])


def one(params, work, idc, iamp, ftone, nbits, nsettle=1024, seed=1):
    bits, secs = run_model.run(work, params, idc, iamp, ftone, nsettle, nbits, seed)
    r = sm.sndr(bits, FS, ftone)
    sm.check_polarity(r, 0.0, idc / FULL, dc_tol=0.25)
    return r, bits, secs


def cmd_worst(a):
    runs = []
    for p in a.figures:
        d = json.loads(pathlib.Path(p).read_text())
        runs.append(d)
    w = min(runs, key=lambda d: d["sndr_db"])
    pathlib.Path(a.out).write_text(json.dumps(w, indent=1))
    for d in runs:
        print(f"{d['corner']}: sndr_db = {d['sndr_db']:.3f}")
    print(f"worst corner: {w['corner']}")
    return 0


def cmd_sweep(a):
    d, params = load(a.figures)
    rows = []
    rc = 0
    for lvl in np.arange(-60.0, 0.1, 5.0):
        iamp = 0.5 * FULL * 10 ** (lvl / 20)
        try:
            r, _, secs = one(params, WORK / "sweep", 4e-6, iamp, a.ftone, a.nbits)
            rows.append([f"{lvl:.0f}", f"{iamp * 1e6:.4f}", f"{r['tone_dbfs']:.3f}",
                         f"{r['sndr_db']:.3f}", f"{secs:.0f}", ""])
        except (run_model.ModelError, sm.SndrError) as e:
            rows.append([f"{lvl:.0f}", f"{iamp * 1e6:.4f}", "", "", "", str(e)[:120]])
            rc = 1
        print(",".join(rows[-1]), flush=True)
    with open(a.out, "w", newline="") as fh:
        fh.write(f"# model SNDR vs input level, corner {d['corner']} (block figures of its "
                 f"model_sndr run), tone {a.ftone} Hz about 4 uA, {a.nbits} bits, seed 1\n")
        w = csv.writer(fh)
        w.writerow(["level_dbfs", "amp_ua", "tone_dbfs", "sndr_db", "model_s", "failure"])
        w.writerows(rows)
    return rc


def cmd_spectrum(a):
    d, params = load(a.figures)
    n = a.nbits
    ftone = round(2421.875 / (FS / n)) * FS / n
    r, bits, secs = one(params, WORK / "spectrum", 4e-6, 2e-6, ftone, n)
    f, p, w = sm.spectrum(bits, FS)
    # dBFS per bin: a full-scale sine (amplitude 0.5) puts N^2 sum(w)^2 / ... normalised so
    # that the tone's peak bin reads its level
    ref = (0.5 * np.sum(w) / 2) ** 2
    db = 10 * np.log10(np.maximum(p, 1e-30) / ref)
    with open(a.out, "w") as fh:
        fh.write(f"# model spectrum, corner {d['corner']}, -6 dBFS at {ftone} Hz, {n} bits, "
                 f"Blackman-Harris, dBFS per bin; sndr_db = {r['sndr_db']:.3f}, "
                 f"model {secs:.0f} s\n")
        fh.write("freq_hz,dbfs\n")
        for fi, di in zip(f, db):
            if fi > 0 and fi <= FS / 2:
                fh.write(f"{fi:.3f},{di:.2f}\n")
    print(f"sndr_db = {r['sndr_db']:.3f} ({n} bits, {d['corner']})")
    return 0


def cmd_tone(a):
    d, params = load(a.figures)
    try:
        r, _, secs = one(params, WORK / "tone", 4e-6, 2e-6, a.ftone, a.nbits)
        text = (f"model, corner {d['corner']}: -6 dBFS tone at {a.ftone} Hz, {a.nbits} bits: "
                f"sndr_db = {r['sndr_db']:.3f}, tone_dbfs = {r['tone_dbfs']:.3f}, "
                f"phase {r['tone_phase_deg']:.1f} deg, model {secs:.0f} s\n")
        rc = 0
    except (run_model.ModelError, sm.SndrError) as e:
        text = f"model, corner {d['corner']}: tone at {a.ftone} Hz FAILED: {e}\n"
        rc = 1
    pathlib.Path(a.out).write_text(text)
    print(text, end="")
    return rc


def cmd_plots(a):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = pathlib.Path(a.outdir)
    out.mkdir(parents=True, exist_ok=True)
    meta = {"Software": "model/records.py plots (make model-plots)"}
    # SNDR vs level
    lines = pathlib.Path(a.sweep).read_text().splitlines()
    title = lines[0].lstrip("# ")
    rows = [r for r in csv.DictReader(lines[1:]) if r["sndr_db"]]
    x = [float(r["level_dbfs"]) for r in rows]
    y = [float(r["sndr_db"]) for r in rows]
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    ax.plot(x, y, "o-")
    ax.plot([-60, 0], [10, 70], ":", color="grey", label="slope 1")
    ax.axhline(70, color="r", lw=0.8, label="70 dB row (at -6 dBFS)")
    ax.set_xlabel("input level, dBFS (full scale 0 to 8 uA)")
    ax.set_ylabel("SNDR in 20 kHz, dB")
    ax.set_title("model: SNDR vs level", fontsize=10)
    ax.text(0.01, 0.01, title, transform=fig.transFigure, fontsize=5)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out / "model_sndr_vs_level.png", metadata=meta)
    plt.close(fig)
    # spectrum
    lines = pathlib.Path(a.spectrum).read_text().splitlines()
    title = lines[0].lstrip("# ")
    data = np.array([[float(v) for v in l.split(",")] for l in lines[2:]])
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    ax.semilogx(data[:, 0], data[:, 1], lw=0.4)
    ax.axvline(20e3, color="r", lw=0.8, label="20 kHz band edge")
    ax.set_xlim(10, FS / 2)
    ax.set_ylim(-180, 5)
    ax.set_xlabel("frequency, Hz")
    ax.set_ylabel("dBFS per bin")
    ax.set_title("model: bitstream spectrum, -6 dBFS tone", fontsize=10)
    ax.text(0.01, 0.01, title, transform=fig.transFigure, fontsize=5)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out / "model_spectrum.png", metadata=meta)
    plt.close(fig)
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description="records of the model")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("worst")
    p.add_argument("figures", nargs="+")
    p.add_argument("--out", required=True)
    for name in ("sweep", "spectrum", "tone"):
        p = sub.add_parser(name)
        p.add_argument("figures")
        p.add_argument("--out", required=True)
        p.add_argument("--ftone", type=float, default=31 * FS / 2 ** 16)
        p.add_argument("--nbits", type=int, default=2 ** 18 if name == "spectrum" else 2 ** 16)
    p = sub.add_parser("plots")
    p.add_argument("sweep")
    p.add_argument("spectrum")
    p.add_argument("--outdir", required=True)
    a = ap.parse_args(argv)
    return {"worst": cmd_worst, "sweep": cmd_sweep, "spectrum": cmd_spectrum,
            "tone": cmd_tone, "plots": cmd_plots}[a.cmd](a)


if __name__ == "__main__":
    sys.exit(main())
