#!/usr/bin/env python3
"""Sizes of analog/level_shifter.sp (two sg13_hv inverters on VDDL, 3.3 V in, 1.2 V out).

Prints one line per device, `NAME w=..u l=..u ng=..`, as in the netlist. Targets, all at
the slow corner (ss, 0 C, VDDL = 1.08 V), where every pull-up has only |VGS| = VDDL:
  M3/M4  output inverter: move Y by VDDL/2 into 25 fF (5 fF cell pin + 20 fF wire) in
         t_out = 0.5 ns with the mean current of the device from VDS = VDDL to VDDL/2
  M1     first PMOS: move AB by VDDL/2 into M3 + M4 gates in t_in = 0.5 ns
  M2     first NMOS: its gate sees up to VDD, so one at the smallest drawn width is
         stronger than M1 already; small keeps A's load and the input trip point low
Estimates are printed on stderr. Reads the gm/ID tables at the slow corner (make gmid).
"""
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.gmid import Table, cgg_per_um  # noqa: E402

VDDL_SLOW = 1.08
C_LOAD = 25e-15                    # 5 fF standard-cell input + 20 fF wire
T_OUT = 0.5e-9
T_IN = 0.5e-9
L_TAB = 0.45                       # shortest tabulated length: a slight under-estimate of
LN, LP = 0.45, 0.40                # the 0.40 um PMOS's current, so conservative




def step(x, s=0.5):
    return round(math.ceil(x / s - 1e-9) * s, 3)


def fmt(name, w, l):
    return f"{name} w={w:g}u l={l:g}u ng=1"


def main():
    n = Table.load("sg13_hv_nmos", corner="slow")
    p = Table.load("sg13_hv_pmos", corner="slow")
    v = VDDL_SLOW
    # mean current while the output moves half the swing: average of the saturated
    # (VDS = VDDL) and the half-swing (VDS = VDDL/2) points
    def i_mean(t, vds_hi):
        a = t.at_vgs(L_TAB, v, vds_hi)["id_w"]
        b = t.at_vgs(L_TAB, v, max(0.15, vds_hi / 2))["id_w"]
        return 0.5 * (a + b)
    ip = i_mean(p, v)                 # A/um
    inn = i_mean(n, v)
    w3 = step(C_LOAD * v / 2 / (ip * T_OUT))
    w4 = step(w3 * ip / inn)
    cg = cgg_per_um(p.at_vgs(L_TAB, v, v)) * w3 + cgg_per_um(n.at_vgs(L_TAB, v, v)) * w4
    w1 = step((cg + 3e-15) * v / 2 / (ip * T_IN))
    w2 = 0.5
    print(f"# slow: PMOS {ip*1e6:.2f} uA/um, NMOS {inn*1e6:.2f} uA/um at |VGS| = {v} V; "
          f"output gates {cg*1e15:.1f} fF", file=sys.stderr)
    print("\n".join([fmt("M1", w1, LP), fmt("M2", w2, LN), fmt("M3", w3, LP), fmt("M4", w4, LN)]))


if __name__ == "__main__":
    main()
