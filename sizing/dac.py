#!/usr/bin/env python3
"""Sizes of analog/dac.sp (reference leg, IDAC1, IDAC2, the 2 uA sink, steering pairs, NOR drivers).

Prints one line per device, `NAME w=..u l=..u ng=..` (rppd: `NAME w=..u l=..u`), as in the
netlist. Targets:
  PMOS unit convention: 8 uA in w=16u l=4u; R8 = 0.8 V / 8 uA = 100 kohm (raised from
            75 kohm: the noise of the DAC source plus the reference leg, 0.117 nA at 75 kohm,
            must stay under 0.12 nA at fast; 0.8 V is what the slow-corner compliance of
            the DAC output at VCM + 50 mV leaves); k x 8 uA copies W x k, R8 / k; fingers of
            4 um in every copy so that the narrow-width effect matches (the bias cell's
            copies too).
  reference the unit, diode-connected through its cascode and RB1, from IREF; in this cell
            so that it shares one common-centroid array with IDAC1 and IDAC2.
  RB1       VBP - VBPC = the main device's Vsd above its Vdsat: Vdsat(slow) + 0.14 V
            minus the cascode's VSG deficit, 8 uA through RB1. RB2 separates the pin
            (21 mV); MDI, an off minimum NMOS, clamps IREF while VDD is 0.
  sources   PMOS unit copies: IDAC1 k = 1, IDAC2 k = 0.5; W x k, R8 / k, 4 um fingers,
            cascode l=1u at VBPC. Never at minimum length (DR-8).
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


def vgs_at(t, l, id_w, vds, vsb=0.0):
    g = t.gm_id_at(l=l, id_w=id_w, vds=vds, vsb=vsb)
    return t.at(l=l, gm_id=g, vds=vds, vsb=vsb)


def main():
    out = []
    p = Table.load("sg13_hv_pmos", corner="typical")
    p_s = Table.load("sg13_hv_pmos", corner="slow")

    def source(k, rname, mname, cname):
        w = W_UNIT * k
        out.append(fmt(rname, 1, rlen(R8 / k)))
        out.append(fmt(mname, w, L_UNIT, round(w / FING_P)))
        out.append(fmt(cname, w, L_CASC, round(w / FING_P)))

    sw = p.at_vgs(0.45, 1.85, 0.15, vsb=1.35)
    w_sw = math.ceil(IDAC1 / sw["id_w"] / 0.5 - 1e-9) * 0.5
    print(f"# switch: {sw['id_w'] * 1e6:.2f} uA/um at Vsd 0.15 V -> W {w_sw} um", file=sys.stderr)

    # reference leg: the unit, diode-connected through its cascode and RB1
    source(1, "RP0", "MP0", "MPC0")
    pm = vgs_at(p_s, L_UNIT, I_UNIT / W_UNIT, 0.45)
    pc = vgs_at(p_s, L_CASC, I_UNIT / W_UNIT, 0.3, vsb=0.0)
    vsd_main = pm["vdsat"] + 0.14                        # Vdsat(slow) + margin
    v_rb1 = vsd_main - (pm["vgs"] - pc["vgs"])           # VBP - VBPC
    print(f"# RB1: Vsd(main) {vsd_main:.3f} V, VSG main {pm['vgs']:.3f} casc {pc['vgs']:.3f} "
          f"-> {v_rb1:.3f} V", file=sys.stderr)
    out.append(fmt("RB1", 1, rlen(v_rb1 / I_UNIT, step=10)))
    out.append(fmt("RB2", 1, 10))                        # 8 uA x 2.6 kohm: pin separation
    out.append(fmt("MDI", 1, 0.45, 1))                   # n+/p-sub clamp, minimum device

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
