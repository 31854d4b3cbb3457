#!/usr/bin/env python3
"""Sizes of analog/bias.sp (NMOS reference, VCM, X-stage replica, VRET follower).

Prints one line per device, `NAME w=..u l=..u ng=..` (rppd and cap_cmim: `NAME w=..u l=..u`),
as in the netlist. Targets:
  PMOS unit    convention (sizing/dac.py, whose reference leg makes VBP and VBPC): 8 uA in
               w=16u l=4u, R8 = 100 kohm; k x 8 uA copies W x k, R8 / k; fingers of 4 um in
               every copy so that the narrow-width effect matches.
  NMOS unit    convention: 0.5 uA/um at l=4u, 2 um fingers (the unit w=2u); the reference
               runs 16 uA (noise copied to the COAs falls as 1/sqrt(I_ref)).
  RN           VBNC - VBN leaves the main NMOS Vdsat(slow) + 0.1 V (table VGS at slow).
  VCM          from VSS: a unit copy of IREF (8 uA) into 1.65 V / 8 uA of rppd; 5 pF:
               tau = 1.0 us, settled within the 5 us after the ramp.
  XREP         half-size replica of the COA's X stage; VRET's chain follows it.
  VRET         follower gm from Rout <= 3.2 kohm at 26 uA (20 uA class A + the dumps'
               mean 6 uA): gm/ID from the table at l=2u. It runs at 66 uA (I_PULL 60 uA + 6 uA:
               VRET within 50 mV in overload); replica MV4 at 2 uA, MF's density at 66 uA.
               Hold-up cap: 20 pF (pole 2.5 MHz with Rout, above the 50 kHz floor).
rppd: 257.15 ohm per um of length at w=1u (measured in ngspice, rppd w=1u l=288u =
74.06 kohm, res_typ); cap_cmim 1.5 fF/um2.
"""
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.gmid import Table  # noqa: E402
from common import fmt, rlen  # noqa: E402


C_PER_UM2 = 1.5e-15        # F per um2, cap_cmim
I_UNIT = 8e-6              # PMOS unit current
I_PULL = 60e-6             # VRET pull-up: 60 uA (20 uA first; 40 uA still let VRET move 52 mV at fast in overload)
W_UNIT, L_UNIT, L_CASC = 16.0, 4.0, 1.0
V_R8 = 0.8                 # degeneration drop, V
FING_P = 4.0               # um per finger, every PMOS copy of the unit
FING_N = 2.0               # um per finger, every NMOS copy of the unit (w=2u)
J_N = 0.5e-6               # A/um, NMOS unit density


def vgs_at(t, l, id_w, vds, vsb=0.0):
    g = t.gm_id_at(l=l, id_w=id_w, vds=vds, vsb=vsb)
    return t.at(l=l, gm_id=g, vds=vds, vsb=vsb)


def main():
    out = []
    n_s = Table.load("sg13_hv_nmos", corner="slow")
    p_t = Table.load("sg13_hv_pmos", corner="typical")
    r8 = V_R8 / I_UNIT

    def pcopy(tag, k, mname, cname, rname):
        w = W_UNIT * k
        ng = int(round(w / FING_P))
        out.append(fmt(rname, 1, rlen(r8 / k)))
        out.append(fmt(mname, w, L_UNIT, ng))
        out.append(fmt(cname, w, L_CASC, ng))

    # NMOS reference: PMOS copy k = 2 into the NMOS unit x 16
    i_n = 2 * I_UNIT
    out.append(fmt("RP1", 1, rlen(r8 / 2)))
    out.append(fmt("MP1", 2 * W_UNIT, L_UNIT, int(2 * W_UNIT / FING_P)))
    out.append(fmt("MPC1", 2 * W_UNIT, L_CASC, int(2 * W_UNIT / FING_P)))
    nm = vgs_at(n_s, 4.0, J_N, 0.3)
    vds_m = nm["vdsat"] + 0.1
    ncas = vgs_at(n_s, 1.0, J_N, 0.45, vsb=vds_m)
    v_rn = vds_m + ncas["vgs"] - nm["vgs"]
    print(f"# RN: Vds(main) {vds_m:.3f} V, VGS main {nm['vgs']:.3f} casc {ncas['vgs']:.3f} "
          f"-> {v_rn:.3f} V at 16 uA", file=sys.stderr)
    out.append(fmt("RN", 1, rlen(v_rn / i_n, step=1)))
    wn = i_n / J_N
    out.append(fmt("MNC0", wn, 1, round(wn / FING_N)))
    out.append(fmt("MN0", wn, 4, round(wn / FING_N)))

    # VCM from VSS: a cascoded unit copy of IREF into RV, filtered by CV (tau about 1 us)
    pcopy("vcm", 1, "MPV", "MPVC", "RPV")
    v_cm = 1.65
    out.append(fmt("RV", 1, rlen(v_cm / I_UNIT)))
    c_vcm = 5e-12
    side = round(math.sqrt(c_vcm / C_PER_UM2), 1)
    out.append(fmt("CV", side, side))

    # XREP: half-size replica of the COA's X stage (sizes: half of sizing/coa.py's MPA, MNB,
    # MNX, MPX; currents: half of the COA's MPA and MNB currents, 3 uA each)
    out.append(fmt("MRSA", 6, 4, 1))          # 3 uA from the local mirror (MPD: 2 uA in 4 um)
    out.append(fmt("MRA", 22.5, 1, 1))
    out.append(fmt("MRB", 30, 0.6, 2))
    w_rsb = 3e-6 / J_N
    out.append(fmt("MRSB", w_rsb, 4, round(w_rsb / FING_N)))
    out.append(fmt("MRSBC", w_rsb, 1, round(w_rsb / FING_N)))
    out.append(fmt("MRNX", 3.5, 0.45, 1))
    out.append(fmt("MRPX", 7, 0.45, 2))

    # VRET: local mirror, translinear chain, follower
    i_chain = 2e-6
    w2 = i_chain / J_N
    out.append(fmt("MN2", w2, 4, round(w2 / FING_N)))
    out.append(fmt("MNC2", w2, 1, round(w2 / FING_N)))
    wpd = i_chain / 0.5e-6                      # PMOS at the unit's 0.5 uA/um, l=4u
    out.append(fmt("MPD", wpd, 4, 1))
    out.append(fmt("MPA", 2 * wpd, 4, round(2 * wpd / FING_P)))
    wv = i_chain / 0.5e-6
    out.append(fmt("MV1", wv, 2, 1))
    out.append(fmt("MV3", wv, 2, 1))
    i_f = 20e-6 + 6e-6
    gm_min = 1 / 3.2e3
    gmid = gm_min / i_f
    idw = p_t.at(l=2.0, gm_id=gmid, vds=1.65)["id_w"]
    fing_f = 8.0
    ratio = round(i_f / i_chain)
    ngf = int(math.ceil(i_f / idw / fing_f / ratio)) * ratio  # whole replica fingers
    wf = ngf * fing_f
    print(f"# MF: gm/ID >= {gmid:.1f} -> {i_f / idw:.0f} um -> {ngf} fingers of 8 um; "
          f"replica 1:{ratio}", file=sys.stderr)
    # the pull-up runs I_PULL (the overload aim of DR-7 and R-4: VRET moved 58 / 61 mV at slow /
    # fast with 20 uA): MF keeps its W (sized at 26 uA above) and runs at I_PULL + the dumps' 6 uA;
    # MV4 at the same density, 2 uA, so that VRET stays at the replica's X
    i_run = I_PULL + 6e-6
    out.append(fmt("MV4", round(wf * i_chain / i_run, 1), 2, 1))
    out.append(fmt("MNC3", w2, 1, round(w2 / FING_N)))
    out.append(fmt("MN3", w2, 4, round(w2 / FING_N)))
    out.append(fmt("MF", wf, 2, ngf))
    k_f = I_PULL / I_UNIT
    out.append(fmt("RPF", 1, rlen(r8 / k_f)))
    out.append(fmt("MPF", W_UNIT * k_f, L_UNIT, int(W_UNIT * k_f / FING_P)))
    out.append(fmt("MPFC", W_UNIT * k_f, L_CASC, int(W_UNIT * k_f / FING_P)))
    c_ret = 20e-12
    side = round(math.sqrt(c_ret / C_PER_UM2), 1)
    out.append(fmt("CR", side, side))
    print("\n".join(out))


if __name__ == "__main__":
    main()
