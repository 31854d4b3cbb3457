#!/usr/bin/env python3
"""Build the gm/ID tables of sg13_hv_nmos and sg13_hv_pmos at one corner.

Runs sizing/gmid.sp in ngspice (one thread) in build/gmid/<corner>/ and gathers its
wrdata files into <device>.csv, one row per (L, VSB, VDS, VGS) point, in magnitudes:
    l_um, vsb, vds, vgs, id_w (A per um of W), gm_id (1/V), gm_gds, ft_hz, vth, vdsat,
    sid_w (white drain-current noise, A^2/Hz per um of W), sfl_w (flicker drain-current
    noise at 1 Hz, A^2/Hz per um of W; it falls as 1/f)
The corners are the specification's: typical (tt, 27 C), slow (ss, 0 C), fast (ff, 70 C).
Generated files: build/gmid/<corner>/*.csv (not committed).
"""
import argparse
import csv
import math
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.gmid import COLUMNS  # noqa: E402  (the readers' own header)
CORNERS = {"typical": ("mos_tt", 27), "slow": ("mos_ss", 0), "fast": ("mos_ff", 70)}
W_UM = 10.0  # width of the characterised device in sizing/gmid.sp


def pdk_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("gmid_tables: PDK_ROOT is not set")
    models = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / "models" / "cornerMOShv.lib").exists():
        sys.exit(f"gmid_tables: no cornerMOShv.lib under {models}")
    return models


def run(corner, outdir):
    lib, temp = CORNERS[corner]
    ngs = pdk_models()
    outdir.mkdir(parents=True, exist_ok=True)
    for old in outdir.glob("*.dat"):
        old.unlink()
    shutil.copy(ROOT / "sizing" / "gmid.sp", outdir / "gmid.sp")
    shutil.copy(ngs / ".spiceinit", outdir / ".spiceinit")
    (outdir / "gmid_corner.inc").write_text(
        f".lib {ngs / 'models' / 'cornerMOShv.lib'} {lib}\n.temp {temp}\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    res = subprocess.run(["ngspice", "-b", "gmid.sp"], cwd=outdir, env=env,
                         capture_output=True, text=True, timeout=600)
    (outdir / "gmid.log").write_text(res.stdout + res.stderr)
    if res.returncode != 0 or "rror" in res.stdout + res.stderr:
        sys.exit(f"gmid_tables: ngspice failed at {corner}; see {outdir / 'gmid.log'}")
    for dev in ("nmos", "pmos"):
        rows = []
        files = sorted(outdir.glob(f"{dev}_l*_vsb*.dat"))
        if len(files) != 28:
            sys.exit(f"gmid_tables: expected 28 sweeps of {dev}, found {len(files)}")
        for f in files:
            stem = f.stem[len(dev) + 2:]
            l_um, vsb = stem.split("_vsb")
            lines = f.read_text().split("\n")[1:]
            for line in lines:
                if not line.strip():
                    continue
                v = [float(x) for x in line.split()]
                _, vds, vgs, ids, gm, gds, cgg, vth, vdsat, sid, sfl = v
                ids, gm, gds = abs(ids), abs(gm), abs(gds)
                if ids <= 0 or gm <= 0 or gds <= 0 or cgg <= 0:
                    continue
                rows.append((float(l_um), float(vsb), round(vds, 4), round(vgs, 4),
                             ids / W_UM, gm / ids, gm / gds,
                             gm / (2 * math.pi * abs(cgg)), abs(vth), abs(vdsat),
                             abs(sid) / W_UM, abs(sfl) / W_UM))
        with open(outdir / f"sg13_hv_{dev}.csv", "w", newline="") as fh:
            w = csv.writer(fh)
            w.writerow(COLUMNS)
            w.writerows(rows)
    for f in outdir.glob("*.dat"):
        f.unlink()


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", action="append", choices=sorted(CORNERS))
    ap.add_argument("--out", default=str(ROOT / "build" / "gmid"))
    a = ap.parse_args()
    for c in a.corner or ["typical"]:
        run(c, pathlib.Path(a.out) / c)
        print(f"gmid tables written: {a.out}/{c}")


if __name__ == "__main__":
    main()
