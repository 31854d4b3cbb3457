#!/usr/bin/env python3
"""Sizes of analog/comparator.sp (StrongARM latch + NOR SR latch, sg13_hv, 3.3 V).

Prints one line per device, `NAME w=..u l=..u ng=..`, as in the netlist. Targets:
  input pair   offset: sigma(dVT) of the pair <= 5 mV from the kit's Pelgrom constant
  neutralisers kickback: 0.8 of the pair's gate area (the pair's channel charge, which
               forms 2/3 in saturation and the rest as DP/DN fall to 0)
  tail         in triode at VGS = VDD it must not slow the pair: the same W/L drive as the pair
  latch        regeneration: gm/C from the gm/ID tables, tau well under 1 ns
  reset        R_on C of each reset node << the 97 ns low phase
  logic        drive rule: inverters and NOR gates sized by mobility ratio for their load
Estimates (offset, kick, tau) are printed on stderr so the stdout stays the size list.
Reads the gm/ID tables (make gmid) at typical and slow.
"""
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.gmid import Table, cgg_per_um  # noqa: E402

VDD = 3.3
VCM = 1.65
LN_MIN, LP_MIN = 0.45, 0.40          # um, the kit's shortest sg13_hv channels


def kit_avt():
    """AVT (V um) of sg13_hv nmos and pmos from the kit's mismatch library."""
    import os
    if not os.environ.get("PDK_ROOT"):
        sys.exit("comparator sizing: PDK_ROOT is not set")
    lib = pathlib.Path(os.environ["PDK_ROOT"]) / \
        "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
    text = lib.read_text()
    get = lambda name: float(re.search(rf"{name}\s*=\s*([0-9.eE+-]+)", text).group(1))
    return get("sg13g2_hv_nmos_delvto_mm"), get("sg13g2_hv_pmos_delvto_mm")



def r(x, step=0.1):
    """Round a size up to the drawing step (um)."""
    return round(math.ceil(x / step - 1e-9) * step, 3)


def fmt(name, w, l, ng=1):
    return f"{name} w={w:g}u l={l:g}u ng={ng}"


def main():
    n = Table.load("sg13_hv_nmos", corner="typical")
    p = Table.load("sg13_hv_pmos", corner="typical")
    avt_n, avt_p = kit_avt()
    info = []
    sizes = []

    # -- input pair: offset from area. sigma(dVT, pair) = sqrt(2) AVT / sqrt(W L)
    sigma_pair = 5e-3
    area = 2 * (avt_n / sigma_pair) ** 2                    # um2
    l_in = 1.0        # 2x minimum: the 3 nm dL mismatch is then 0.3% of L
    w_in = r(area / l_in, 0.5)
    sig = math.sqrt(2) * avt_n / math.sqrt(w_in * l_in)
    # operating point at the start of evaluation: S at 0, VGS = VCM, VDS large
    op_in = n.at_vgs(l_in, VCM, 1.65)
    i_in = op_in["id_w"] * w_in
    info.append(f"pair: W*L={w_in*l_in:.2f} um2 sigma(dVT)={sig*1e3:.2f} mV, "
                f"I={i_in*1e6:.1f} uA each at VGS={VCM}, gm/ID={op_in['gm_id']:.2f}")
    sizes += [fmt("M1", w_in, l_in), fmt("M2", w_in, l_in)]

    # -- kickback neutralisers: 0.8 of the pair's area at the same L
    k_neut = 0.8
    w_d = r(k_neut * w_in)
    c_in = cgg_per_um(op_in) * w_in
    q_kick = 1.5 * c_in * (VCM - op_in["vth"])              # triode charge ~ 3/2 of saturation
    info.append(f"pair channel charge ~{q_kick*1e15:.1f} fC unneutralised; "
                f"neutraliser {w_d:g}u x {l_in:g}u")
    sizes += [fmt("D1", w_d, l_in), fmt("D2", w_d, l_in)]

    # -- tail: same W/L as the pair (its VGS = VDD gives more drive than the pair's VCM)
    l_t = LN_MIN
    w_t = r(w_in * l_t / l_in * 1.1, 0.5)
    # two fingers: the tail sits on the layout's axis with S in the middle, VSS at both ends
    sizes.append(fmt("MT", w_t, l_t, 2))

    # -- latch: half the pair's width; NMOS L 0.6 (above minimum for dL matching)
    w_ln, l_ln = w_in / 2, 0.6
    w_lp, l_lp = w_in / 2, 0.5
    op_ln = n.at_vgs(l_ln, VDD / 2, VDD / 2)
    op_lp = p.at_vgs(0.6, VDD / 2, VDD / 2)               # 0.5 um lies between 0.45 and 0.6
    gm = op_ln["gm_id"] * op_ln["id_w"] * w_ln + op_lp["gm_id"] * op_lp["id_w"] * w_lp
    c_out = (cgg_per_um(op_ln) * w_ln + cgg_per_um(op_lp) * w_lp) * 1.5 + 4e-15  # + inverter
    tau = c_out / gm
    info.append(f"latch: gm={gm*1e6:.0f} uS C_out~{c_out*1e15:.1f} fF tau={tau*1e12:.0f} ps "
                f"(delay ~ tau ln(VDD/1 mV) = {tau*math.log(VDD/1e-3)*1e9:.2f} ns + integration)")
    sizes += [fmt("M3", w_ln, l_ln), fmt("M4", w_ln, l_ln),
              fmt("M5", w_lp, l_lp), fmt("M6", w_lp, l_lp)]

    # -- reset switches: 5 R_on C << T/2 = 97 ns; R_on at |VGS| = VDD, VDS small
    w_r = 0.5
    op_r = p.at_vgs(LN_MIN, 2.6, 0.15)                    # table's highest VGS: pessimistic
    r_on = 0.15 / (op_r["id_w"] * w_r)
    info.append(f"reset: R_on<{r_on/1e3:.1f} kohm, 5 R C(20 fF)={5*r_on*20e-15*1e9:.2f} ns")
    sizes += [fmt(f"R{k}", w_r, LP_MIN) for k in (1, 2, 3, 4)]

    # -- clock delay for the neutralisers (CLK -> CLKB -> CLKD): strong NMOS (6x) sets a
    # low trip point; a weak PMOS (0.7u) on CLKD makes a ~0.5 ns ramp into 2 x 13 fF
    sizes += [fmt("C1P", 0.5, LP_MIN), fmt("C1N", 3, LN_MIN),
              fmt("C2P", 0.7, LP_MIN), fmt("C2N", 0.5, LN_MIN)]

    # -- output inverters (light, equal loads on OP/ON): PMOS 2x NMOS (mobility ratio)
    w_n0 = 0.5
    mob = 2.0
    sizes += [fmt("I1P", mob * w_n0, LP_MIN), fmt("I1N", w_n0, LN_MIN),
              fmt("I2P", mob * w_n0, LP_MIN), fmt("I2N", w_n0, LN_MIN)]

    # -- NOR SR latch: two PMOS in series, each 2 x mob x the NMOS; drives 20 fF + a shifter
    w_sp = 2 * mob * w_n0
    for side in ("A", "B"):
        sizes += [fmt(f"N{side}1", w_sp, LP_MIN), fmt(f"N{side}2", w_sp, LP_MIN),
                  fmt(f"N{side}3", w_n0, LN_MIN), fmt(f"N{side}4", w_n0, LN_MIN)]

    for line in info:
        print("#", line, file=sys.stderr)
    print("\n".join(sizes))


if __name__ == "__main__":
    main()
