#!/usr/bin/env python3
"""Sizes of analog/dac.sp (IDAC1, IDAC2, the 2 uA sink, steering pairs, NOR drivers).

Prints one line per device, `NAME w=..u l=..u ng=..` (rppd: `NAME w=..u l=..u`), as in the
netlist. Targets:
  sources   PMOS unit copies (see sizing/bias.py): IDAC1 k = 1, IDAC2 k = 0.5; W x k,
            R8 / k, 4 um fingers, cascode l=1u at VBPC. Never at minimum length (DR-8).
  sink      IDAC2 / 2 = 2 uA: the NMOS unit (0.5 uA/um, l=4u, 2 um fingers), cascoded.
  switches  one switch on carries IDAC1 at Vsd <= 0.15 V (typical: Vsg 1.85 V, n-well at
            VDD so Vsb ~ 1.35 V; gm/ID table at l=0.45u, the tabulated length next to the
            drawn 0.4u), rounded up to 0.5 um; pair 2 uses the same switch so that both
            pairs switch alike.
  drivers   NOR2 inputs minimum-ish (w=0.5u, l=2u: ~4 fF each on D and DB, 2 each);
            the pull-down limiter NL sets the switch gate's fall, whose Cgs coupling
            into the cascode node must keep min_sum_frac >= 0.93 (0.9 + margin) at every
            corner; the pull-up's cross-coupled PMOS (l=6u) sets the overlap. The
            limiter length is the shortest of the lengths run in benches/dac_char
            (worst corner of typical/slow recorded below) that meets the target.
"""
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.gmid import Table  # noqa: E402
from common import fmt, rlen  # noqa: E402


I_UNIT = 8e-6
W_UNIT, L_UNIT, L_CASC = 16.0, 4.0, 1.0
R8 = 0.8 / I_UNIT          # 100 kohm
FING_P, FING_N, J_N = 4.0, 2.0, 0.5e-6
IDAC1, IDAC2 = 8e-6, 4e-6

# benches/dac_char, min_sum_frac at (typical, slow) for the NL lengths tried
# (input NMOS l=2u, cross PMOS l=6u, switches w=1u): recorded design runs
NL_RUNS = {5.0: (0.915, 0.963), 8.0: (0.943, 0.937)}
MIN_SUM_TARGET = 0.93


def main():
    out = []
    p = Table.load("sg13_hv_pmos", corner="typical")

    def source(k, rname, mname, cname):
        w = W_UNIT * k
        out.append(fmt(rname, 1, rlen(R8 / k)))
        out.append(fmt(mname, w, L_UNIT, round(w / FING_P)))
        out.append(fmt(cname, w, L_CASC, round(w / FING_P)))

    sw = p.at_vgs(0.45, 1.85, 0.15, vsb=1.35)
    w_sw = math.ceil(IDAC1 / sw["id_w"] / 0.5 - 1e-9) * 0.5
    print(f"# switch: {sw['id_w'] * 1e6:.2f} uA/um at Vsd 0.15 V -> W {w_sw} um", file=sys.stderr)

    source(IDAC1 / I_UNIT, "RS1", "MS1", "MC1")
    out.append(fmt("SO1", w_sw, 0.4, 1))
    out.append(fmt("SD1", w_sw, 0.4, 1))
    source(IDAC2 / I_UNIT, "RS2", "MS2", "MC2")
    out.append(fmt("SO2", w_sw, 0.4, 1))
    out.append(fmt("SD2", w_sw, 0.4, 1))
    wk = (IDAC2 / 2) / J_N
    out.append(fmt("MKC", wk, 1, round(wk / FING_N)))
    out.append(fmt("MK", wk, 4, round(wk / FING_N)))

    l_nl = min(l for l, r in NL_RUNS.items() if min(r) >= MIN_SUM_TARGET)
    for g in ("A1", "B1", "A2", "B2"):
        out.append(fmt(g + "N1", 0.5, 2, 1))
        out.append(fmt(g + "N2", 0.5, 2, 1))
        out.append(fmt(g + "NL", 0.5, l_nl, 1))
        out.append(fmt(g + "P1", 0.5, 1, 1))
        out.append(fmt(g + "P2", 0.5, 6, 1))
    print("\n".join(out))


if __name__ == "__main__":
    main()
