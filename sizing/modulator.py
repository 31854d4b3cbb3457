#!/usr/bin/env python3
"""Sizes of the modulator's passives (analog/modulator.sp): Rs, C1, R2, C2 and the decoupling.

Targets, from the loop design (architecture: CIFB, zero at 2 to 2.5 T):
  Rs = 47 kohm   isolates the photodiode's 20 pF from X1 (DR-6)
  C1 = 10 pF     integrator 1: 4 uA x T / C1 = 0.08 V per clock at mid-scale; N1's swing is
                 Q/C1 plus R2 IDAC2 (d - 1/2), so C1 up and R2 down by the same factor keep the
                 loop and shrink N1's swing (5 pF and 176 kohm left 0.85 V at 0.1 and 7.9 uA)
  C2 = 2 pF      integrator 2
  R2 = 88 kohm   with IDAC2/IDAC1 = 1/2: tz = C1 R2 IDAC2/IDAC1 = 440 ns = 2.25 T
rppd (w = 1 um) is measured here in ngspice at res_typ (two lengths: ohms per um and the
heads); cap_cmim is sized square from the kit's area and edge coefficients.
"""
import os
import pathlib
import re
import subprocess
import sys
import tempfile

T = 1 / 5.12e6
TARGETS = {"RS": 47e3, "R2": 88e3, "RO1": 150e3, "RO2": 150e3, "RD2": 47e3}
# RO: OUTP into VRET; RD2: X2 to VRET, integrator 2's feedback share at the crossover
CAPS = {"C1": 10e-12, "C2": 2e-12}
# on-chip supply decoupling: 20 pF on VDD (edge currents of the comparator and the DAC drivers),
# 5 pF on VDDL (the level shifters)
DECAPS = {"DCA": 20e-12, "DCL": 5e-12}
CAREA = 1.5e-15   # F/um2, cap_carea at cap_typ (cornerCAP.lib)
CEDGE = 40e-18    # F/um, CJSW of cmim_core (capacitors_mod.lib)


def rppd_per_um():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("modulator sizing: PDK_ROOT is not set")
    ngs = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    deck = f"""rppd per um
.lib {ngs}/models/cornerRES.lib res_typ
XR1 a 0 0 rppd w=1u l=20u b=0
XR2 b 0 0 rppd w=1u l=200u b=0
Va a 0 1
Vb b 0 1
.control
set num_threads=1
op
print 1/i(Va) 1/i(Vb)
.endc
.end
"""
    with tempfile.TemporaryDirectory() as d:
        (pathlib.Path(d) / "r.sp").write_text(deck)
        (pathlib.Path(d) / ".spiceinit").write_text((ngs / ".spiceinit").read_text())
        out = subprocess.run(["ngspice", "-b", "r.sp"], cwd=d, capture_output=True,
                             text=True, env=dict(os.environ, PDK="ihp-sg13g2"), timeout=60)
    vals = [abs(float(x)) for x in re.findall(r"= *(-?[0-9.]+e[+-]?[0-9]+)", out.stdout)]
    if len(vals) != 2:
        sys.exit("modulator sizing: the rppd run printed no values")
    r20, r200 = vals
    per_um = (r200 - r20) / 180
    return per_um, r20 - 20 * per_um


def cap_side(c):
    # C = CAREA x^2 + 4 CEDGE x  ->  x
    a, b = CAREA, 4 * CEDGE
    return (-b + (b * b + 4 * a * c) ** 0.5) / (2 * a)


def main():
    per_um, heads = rppd_per_um()
    print(f"# rppd w=1u at res_typ: {per_um:.1f} ohm/um + {heads:.0f} ohm of heads")
    print(f"# loop zero tz = C1 R2 / 2 = {CAPS['C1'] * TARGETS['R2'] / 2 / T:.2f} T")
    for name, r in TARGETS.items():
        print(f"{name} w=1u l={(r - heads) / per_um:.1f}u")
    for name, c in CAPS.items():
        x = cap_side(c)
        print(f"{name} w={x:.1f}u l={x:.1f}u")
    for name, c in DECAPS.items():
        x = cap_side(c)
        print(f"{name} w={x:.0f}u l={x:.0f}u")


if __name__ == "__main__":
    main()
