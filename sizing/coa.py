#!/usr/bin/env python3
"""Sizes of the COA (analog/coa.sp) from stated targets.

Prints one line per device, `NAME w=..u l=..u ng=..` (rppd and cap_cmim lines with their
w and l), matching the netlist (instance names without the leading X). Each size comes from a
target computed here:
  gmid   current, gm/ID, VDS, VSB at a length: W = I / (I/W from the typical gm/ID table)
  unit   a VBN unit copy: 0.5 uA per um of width at L = 4 um (cascode: same W, L = 1 um)
  vpb    a copy of the local PMOS bias diode MBP1 (same L, W in proportion to current)
  copy   W = k x W(ref), same L (mirror copies, replicas, equal output units)
  vbias  a long bias diode at 1 uA for a target |VGS|: L from the table's current density at
         L = 8 um and that VGS (I ~ W/L in strong inversion), W = 1 um
  res    rppd w = 1 um, l = R / 257.5 ohm per square (measured on the kit: 115 um -> 29.6 kohm)
  cap    cap_cmim square, 1.5 fF/um2
Operating points (currents, VDS, VSB) are the typical ones of benches/coa_op.sp; the chosen
gm/ID values and the reasons are in doc/design-note.md. Needs the gm/ID tables (`make gmid`).
"""
import math
import sys
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.gmid import Table  # noqa: E402

TN = Table.load("sg13_hv_nmos", corner="typical")
TP = Table.load("sg13_hv_pmos", corner="typical")
TAB = {"n": TN, "p": TP}

IQ = 1.73e-6     # X-pair quiescent current (translinear loop), typical: low for the Z copy's noise
ISB = 4.5e-6     # output-pair standby design current per device (replica ratio)
IF2 = 2.1e-6     # current per floating class-AB device
IREP = 1.0e-6    # bias diodes; the replica devices are sized at this current
IREPS = 1.25e-6  # replica stacks run at 1.25 x IREP: output standby 1.25 x ISB (review)


def rnd(x, grid):
    return round(round(x / grid) * grid, 4)


def gmid(t, l, i, g, vds, vsb, grid):
    tab = TAB[t]
    lt = min(tab.lengths, key=lambda a: abs(a - l))
    return rnd(tab.width(l=lt, gm_id=g, i=i, vds=min(vds, 1.95), vsb=vsb), grid)


# The tables hold W = 10 um devices; a W = 1 um diode differs (narrow-width effect). The factor is
# the ratio of the simulated L to the table estimate for a 1 um diode at 1 uA (benches/coa_op.sp,
# typical): PMOS 1.15, NMOS 0.91.
NARROW = {"p": 1.15, "n": 0.91}


def vbias(t, vgs, i=IREP, w=1.0, grid=0.5):
    """L of a W = 1 um diode carrying i at |VGS| = vgs (scaled from the L = 8 um table curve)."""
    import numpy as np
    vds = min([v for v in TAB[t].vdss if v >= vgs] or [1.95])
    c = TAB[t]._curve(8.0, 0.0, vds)
    id_w8 = float(np.interp(vgs, c["vgs"], c["id_w"]))
    return rnd(8.0 * id_w8 * w / i * NARROW[t], grid)


S = {}   # name -> (kind, w, l, ng, why)


def put(name, w, l, ng=1, why=""):
    S[name] = ("mos", w, l, ng, why)


# ---- local bias (from VBN/VBNC units: 0.5 uA/um at L = 4 um) --------------------------------
def unit(name, i, why):
    put(name, rnd(i / 0.5e-6, 0.5), 4, 1, why)
    put(name + "C", rnd(i / 0.5e-6, 0.5), 1, 1, why + " (cascode)")


unit("MBN1", 2e-6, "2 uA for the PMOS bias diode")
put("MBP1", gmid("p", 4, 1.9e-6, 8.3, 0.86, 0, 1.0), 4, 1, "PMOS bias diode VPB, gm/ID 8.3 at 1.9 uA")
W_BP1, I_BP1 = S["MBP1"][1], 2.0e-6


def vpb(name, i, why):
    put(name, rnd(W_BP1 * i / I_BP1, 1.0), 4, 1, why)


unit("MBN2", 1e-6, "1 uA for VPCZ")
put("MCPZ", 1.0, vbias("p", 1.51), 1, "VPCZ = VDD - 1.51 V at 1 uA")
unit("MBN3", 1e-6, "1 uA for VPCO")
put("MCPO", 1.0, vbias("p", 1.30), 1, "VPCO = VDD - 1.30 V at 1 uA: M13 in saturation at 1.25 x ISB, slow")
vpb("MBP2", 1e-6, "1 uA for VNCZ")
put("MCNZ", 1.0, vbias("n", 1.35), 1, "VNCZ = 1.35 V at 1 uA")
vpb("MBP3", 1e-6, "1 uA for VNCO")
put("MCNO", 1.0, vbias("n", 1.11), 1, "VNCO = 1.11 V at 1 uA")

# ---- X stage ----------------------------------------------------------------------------------
vpb("MPSA", 6.8e-6, "6.8 uA into A: about 5.9 uA for MPA + IQ/2 for MZN3")
put("MPA", gmid("p", 1, 4.5e-6, 16.3, 1.95, 0, 5.0), 1, 1, "level shifter, weak inversion gm/ID 16.3 at 4.5 uA")
put("MNB", gmid("n", 0.6, 4.5e-6, 28.2, 1.95, 0.9, 5.0), 0.6, 4, "level shifter, gm/ID 28.2 (deep weak inversion) at 4.5 uA")
unit("MNSB", 6.5e-6, "6.5 uA out of B: about 5.6 uA for MNB + IQ/2 from MZP3")
put("MNX", gmid("n", 0.45, IQ, 24.8, 0.9, 1.47, 1.0), 0.45, 2, "X pair NMOS, gm/ID 24.8 at IQ (W sets IQ in the loop)")
put("MPX", gmid("p", 0.45, IQ, 19.0, 0.64, 0, 1.0), 0.45, 4, "X pair PMOS, gm/ID 19.0 at IQ")

# ---- Z mirrors --------------------------------------------------------------------------------
RZ = 150e3    # IR = 0.26 V at IQ (typical): gm R about 5, Z-copy flicker down by (R + 1/gm)^2
CB = 1.0e-12  # bypass across each degeneration R: 1.06 MHz, far above the band, far below the UGF
for n in ("RZP1", "RZP2", "RZN1", "RZN2"):
    S[n] = ("res", 1.0, rnd(RZ / 257.5, 5.0), 1, "degeneration 150 kohm")
cbs = round(math.sqrt(CB / 1.5e-15), 1)
for n in ("CBP1", "CBP2", "CBN1", "CBN2"):
    S[n] = ("cap", cbs, cbs, 1, "1 pF bypass: the same R || C on both sides holds the ratio at every frequency")
put("MZP1", gmid("p", 0.6, IQ, 13.9, 0.3, 0.26, 0.25), 0.6, 2, "PMOS Z mirror, gm/ID 13.9 at IQ")
put("MZP2", S["MZP1"][1], 0.6, 2, "1:1 copy of MZP1")
put("MZP1C", gmid("p", 1, IQ, 11.8, 0.45, 0.6, 0.25), 1, 1, "cascode, gm/ID 11.8")
put("MZP2C", S["MZP1C"][1], 1, 1, "copy of MZP1C")
put("MZN1", gmid("n", 1, IQ, 17.3, 0.3, 0.26, 0.25), 1, 2, "NMOS Z mirror, gm/ID 17.3 at IQ")
put("MZN2", S["MZN1"][1], 1, 2, "1:1 copy of MZN1")
put("MZN1C", gmid("n", 1, IQ, 15.6, 0.36, 0.6, 0.25), 1, 1, "cascode, gm/ID 15.6")
put("MZN2C", S["MZN1C"][1], 1, 1, "copy of MZN1C")
# local loop: half copies, each over 2 R with C / 2 (the same time constant)
for n in ("RZP3a", "RZP3b", "RZN3a", "RZN3b"):
    S[n] = ("res", 1.0, S["RZP1"][2], 1, "2 x 150 kohm for the half copy")
cbh = round(math.sqrt(CB / 2 / 1.5e-15), 1)
for n in ("CBP3", "CBN3"):
    S[n] = ("cap", cbh, cbh, 1, "0.5 pF bypass of the half copy's 2 R")
put("MZP3", S["MZP1"][1] / 2, 0.6, 1, "I(MNX)/2 into B")
put("MZN3", S["MZN1"][1] / 2, 1, 1, "I(MPX)/2 out of A")

# ---- C_Z ----------------------------------------------------------------------------------------
CZ = 0.2306e-12  # each half; with about 0.2 pF of device capacitance: UGF 17.4 MHz at slow with the limiters
side = round(math.sqrt(CZ / 1.5e-15), 2)
S["CZP"] = ("cap", side, side, 1, "C_Z half, 0.231 pF")
S["CZN"] = ("cap", side, side, 1, "C_Z half, 0.231 pF")
# ZP to ZN (review R-10): holds the two together at the UGF when the floating pair starves under load
CZZ = 0.454e-12
szz = round(math.sqrt(CZZ / 1.5e-15), 1)
S["CZZ"] = ("cap", szz, szz, 1, "ZP-ZN, 0.45 pF")

# ---- floating class-AB controls -------------------------------------------------------------------
put("MFP1", gmid("p", 1, 1.9e-6, 12.5, 1.65, 0, 0.5), 1, 1, "floating PMOS, gm/ID 12.5")
put("MFN1", gmid("n", 1, 1.7e-6, 17.6, 1.65, 0.78, 0.5), 1, 1, "floating NMOS, gm/ID 17.6")
put("MFP2", S["MFP1"][1], 1, 1, "copy of MFP1")
put("MFN2", S["MFN1"][1], 1, 1, "copy of MFN1")
vpb("MPT2", 4e-6, "4 uA into GP2")
unit("MNB2", 4e-6, "4 uA out of W")

# ---- output units (four equal pairs) and their cascodes ----------------------------------------
put("M13", gmid("p", 1, 3.9e-6, 8.1, 0.3, 0, 0.5), 1, 1, "output PMOS unit, gm/ID 8.1 at standby")
put("M14", gmid("n", 1, 3.6e-6, 9.2, 0.3, 0, 0.25), 1, 1, "output NMOS unit, gm/ID 9.2 at standby")
put("M13C", gmid("p", 1, 3.9e-6, 8.6, 1.35, 0.3, 0.5), 1, 1, "output PMOS cascode")
put("M14C", gmid("n", 1, 3.6e-6, 12.9, 1.35, 0.3, 0.5), 1, 1, "output NMOS cascode")
for a, b in (("M15", "M13"), ("M17", "M13"), ("M19", "M13"), ("M16", "M14"), ("M18", "M14"), ("M20", "M14"),
             ("M19C", "M13C"), ("M20C", "M14C")):
    put(a, S[b][1], S[b][2], 1, "equal unit: copy of " + b)

# ---- current limiters of the pair 15/16 (review R-8) ------------------------------------------------
# In series with the sources of M15 and M16: a PMOS on VPB and an NMOS on VBN at L = 1 um, each sized from
# its bias diode's VGS (MBP1: 2 uA in 12 um at L = 4 um; a VBN unit: 0.5 uA/um at L = 4 um) to saturate at
# ILIM, about 8 times the pair's standby, where a saturated COA's Z node would otherwise drive the class-AB
# diode at W with a few hundred uA. At standby they sit in deep triode (about 14 mV); the gm they take
# from the pair (about a fifth, with the standby it loses) is given back by a smaller C_Z (above).
ILIM = 30e-6


def limiter(t, i, idw_ref, l=1.0, vds=0.45, grid=1.0):
    """W at length l that carries i at the VGS of an L = 4 um bias diode run at idw_ref (A/um)."""
    import numpy as np
    ref = TAB[t]._curve(4.0, 0.0, 0.75)
    vgs = float(np.interp(idw_ref, ref["id_w"], ref["vgs"]))
    c = TAB[t]._curve(l, 0.0, vds)
    return rnd(i / float(np.interp(vgs, c["vgs"], c["id_w"])), grid)


put("ML15", limiter("p", ILIM, I_BP1 / W_BP1, grid=6.0), 1, 6, "M15's limiter on VPB: saturates at ILIM = 30 uA")
put("ML16", limiter("n", ILIM, 0.5e-6), 1, 4, "M16's limiter on VBN: saturates at ILIM = 30 uA")

# ---- replica stacks (IREPS; devices sized at IREP) -------------------------------------------------
put("MBP4", rnd(W_BP1 * IREPS / I_BP1, 0.5), 4, 1, "1.25 uA into the NMOS replica stack (0.5 um grid)")
unit("MBN4", IREPS, "1.25 uA out of the PMOS replica stack")
put("MR13", rnd(S["M13"][1] * IREP / ISB, 0.01), 1, 1, "M13 at ISB scaled to 1 uA")
put("MR14", rnd(S["M14"][1] * IREP / ISB, 0.01), 1, 1, "M14 at ISB scaled to 1 uA")
put("MRFP", rnd(S["MFP1"][1] * IREP / IF2, 0.1), 1, 1, "MFP at IF2 scaled to 1 uA")
put("MRFN", rnd(S["MFN1"][1] * IREP / IF2, 0.1), 1, 1, "MFN at IF2 scaled to 1 uA")


def fmt(x):
    return f"{x:g}"


if __name__ == "__main__":
    verbose = "-v" in sys.argv
    for name, (kind, w, l, ng, why) in S.items():
        line = f"{name} w={fmt(w)}u l={fmt(l)}u" + (f" ng={ng}" if kind == "mos" else "")
        print(line + (f"   # {why}" if verbose else ""))
