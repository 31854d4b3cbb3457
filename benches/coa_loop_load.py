"""coa_loop_load: each COA's phase margin with the DC output currents that the loop gives it.

A command bench (signoff/ppg_adc.toml), at the corner that signoff sets. In the loop each
COA's OUTN carries the error current every clock: integrator 1 D x 8 uA - Ipd, -8 to +8 uA;
integrator 2 R2's current and IDAC2, about three quarters of that. For each load IL1 of
-8, -4, +4 and +8 uA (IL2 = 0.75 IL1; 0 is coa_loop's own point):
1. benches/coa_loop_load_dc.sp carries coa_loop's circuit (benches/coa_loop.inc) from no
   load to the load in 16 DC steps, each from the one before; every step must keep N1 and
   N2 within 0.1 V of VCM;
2. benches/coa_loop.sp runs at the load (iload), its DC point started from the last step
   (STARTS below): a DC point sought from the plain guesses under a load fell, at some
   corners and loads, to the transient op with the servos' caps at 0 (N1 at VDD, no
   figure); coa_loop.sp checks the DC point (N1 and N2 within 0.1 V of VCM) and prints
   both integrators' margins (Tian's double injection).
Prints each load's margins (pm1_m8u_deg ... pm2_p8u_deg, with fc) and pm_load_deg, the worst
of the eight. Exits non-zero, with no pm_load_deg, when a run or a check fails.
"""
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks  # noqa: E402

LOADS = (-8e-6, -4e-6, 4e-6, 8e-6)
DC_DECK = ROOT / "benches/coa_loop_load_dc.sp"
AC_DECK = ROOT / "benches/coa_loop.sp"
# the loaded point's DC point is sought from these starts in turn, the first that coa_loop.sp
# accepts is kept: every node of the continuation's last step as a nodeset; its top-level nodes
# only; those with gmin stepping first (noopiter); coa_loop.inc's own guesses. The nodes inside
# the devices can't take a nodeset, and a start from the exact outer nodes still failed at fast
# (+8 uA) while the plain guesses held there
STARTS = (("every node of the last DC step", "all", ""),
          ("the top-level nodes of the last DC step", "top", ""),
          ("the top-level nodes, gmin stepping first", "top", "noopiter"),
          ("coa_loop.inc's guesses", None, ""))
FIGS = ("op_n1_v", "op_n2_v", "fc1_mhz", "pm1_deg", "fc2_mhz", "pm2_deg")


def tag(il):
    return ("m" if il < 0 else "p") + f"{abs(il) * 1e6:g}u"


def read_raw(path):
    """ASCII raw of a DC sweep: ({name: [values by point]})."""
    lines = path.read_text().splitlines()
    try:
        nv = int(next(l.split(":")[1] for l in lines if l.startswith("No. Variables:")))
        npts = int(next(l.split(":")[1] for l in lines if l.startswith("No. Points:")))
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError) as e:
        raise blocks.BlockError(f"{path}: not an ASCII raw file ({e})")
    names = [lines[iv + 1 + k].split()[1] for k in range(nv)]
    nums = " ".join(lines[ival + 1:]).split()
    # each point: its index, then nv values
    if len(nums) != npts * (nv + 1):
        raise blocks.BlockError(f"{path}: {len(nums)} numbers for {npts} points of {nv}")
    vals = {n: [] for n in names}
    for p in range(npts):
        row = nums[p * (nv + 1) + 1:(p + 1) * (nv + 1)]
        for n, x in zip(names, row):
            vals[n].append(float(x.split(",")[0]))
    return vals


def node_of(name):
    """Node name of a voltage vector of the raw file, or None for currents, the sweep and the
    nodes inside devices (their names hold '#'; ngspice ignores a nodeset on them)."""
    if name.startswith(("i(", "@")) or "#" in name or name.lower() == "v(v-sweep)":
        return None
    m = re.fullmatch(r"v\((.+)\)", name)
    return m.group(1) if m else name


def one_load(work, il):
    t = tag(il)
    d = work / f"load_{t}"
    d.mkdir(parents=True, exist_ok=True)
    dc = d / "coa_loop_load_dc.sp"
    txt = DC_DECK.read_text()
    if ".param ltarget = 0\n" not in txt:
        raise blocks.BlockError(f"{DC_DECK}: no '.param ltarget = 0' line")
    dc.write_text(txt.replace(".param ltarget = 0\n", f".param ltarget = {il:g}\n"))
    r = blocks.run_deck("dc", dc, [], d)
    vals = read_raw(r["_dir"] / "dc.raw")
    for need in ("v(n1)", "v(n2)", "v(vcm)"):
        if need not in vals:
            raise blocks.BlockError(f"load {t}: {need} not in the DC raw file")
    for k, (a, b, c) in enumerate(zip(vals["v(n1)"], vals["v(n2)"], vals["v(vcm)"])):
        if abs(a - c) > 0.1 or abs(b - c) > 0.1:
            raise blocks.BlockError(f"load {t}: DC step {k} left N1 {a - c:+.3f} V, N2 "
                                    f"{b - c:+.3f} V from VCM (the continuation broke)")
    last = {n: v[-1] for name, v in vals.items() if (n := node_of(name)) is not None}
    txt = AC_DECK.read_text()
    if ".param iload = 0\n" not in txt:
        raise blocks.BlockError(f"{AC_DECK}: no '.param iload = 0' line")
    errors = []
    for k, (what, nodes, opts) in enumerate(STARTS):
        pick = {n: v for n, v in last.items() if nodes == "all" or "." not in n} if nodes else {}
        nsf = d / f"start{k + 1}.inc"
        nsf.write_text(f"* start {k + 1}: {what} (coa_loop_load.py)\n"
                       + "".join(f".nodeset v({n})={v:.9g}\n" for n, v in pick.items())
                       + (f".options {opts}\n" if opts else ""))
        ac = d / f"coa_loop_at_load_{k + 1}.sp"
        ac.write_text(txt.replace(".param iload = 0\n",
                                  f".param iload = {il:g}\n.include {nsf}\n"))
        try:
            f = blocks.run_deck(f"ac{k + 1}", ac, FIGS, d)
        except blocks.BlockError as e:
            errors.append(f"start {k + 1} ({what}): {e}")
            continue
        f["_start"] = k + 1
        return f
    raise blocks.BlockError(f"load {t}: no start gave a DC point: " + "; ".join(errors))


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/coa_loop_load"))
    worst = None
    try:
        for il in LOADS:
            f = one_load(work, il)
            t = tag(il)
            print(f"coa_loop_load: IL1 {il * 1e6:+g} uA, IL2 {0.75 * il * 1e6:+g} uA: "
                  f"N1 {f['op_n1_v']:.4f} V, N2 {f['op_n2_v']:.4f} V (DC point from start "
                  f"{f['_start']}: {STARTS[f['_start'] - 1][0]})")
            for k in (1, 2):
                print(f"fc{k}_{t}_mhz = {f[f'fc{k}_mhz']:.3f}")
                print(f"pm{k}_{t}_deg = {f[f'pm{k}_deg']:.3f}")
                worst = f[f"pm{k}_deg"] if worst is None else min(worst, f[f"pm{k}_deg"])
            print(f"time_{t}_s = {f['_seconds']:.1f}")
    except (blocks.BlockError, OSError) as e:
        print(f"coa_loop_load: {e}", file=sys.stderr)
        return 1
    print(f"pm_load_deg = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
