"""Tables of the whole-modulator sweeps (dev/sweeps.toml, mk/sweeps.mk) from their runs.

Reads the run folders that `signoff sim dev/sweeps.toml ... --out build/sweeps/SET` left
(spec/BENCH/CORNER_NAME_VALUE.../ with run.sp, run.log, post.log) and the stamp that
mk/sweeps.mk wrote before each sweep (the commit and any uncommitted change in analog/).
It measures nothing itself: density_err and the start-up figures are the post scripts'
(measure/density.py, measure/startup_time.py), the states are the decks' own measures.

    python3 -m measure.sweeps table edge|cpd|startup [--out FILE]   one table
    python3 -m measure.sweeps doc --out doc/sweeps.md               the three, as the record

A run that stopped (ngspice's 'Timestep too small' and the like) is a result and is tabled
as stopped. A run that is missing, or that ended with no figure and no stop message, can't
be read: the command exits non-zero and writes nothing.
"""
import argparse
import datetime
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SWEEPS = ROOT / "build" / "sweeps"

# each set: (out folder, bench, corners, {parameter: values}) as mk/sweeps.mk runs them
SETS = {
    "edge": [
        ("edge_4u", "modulator_edge", ["typical", "slow", "fast"],
         {"iin": ["4u"], "tedge": ["1n", "3n", "5n"]}),
        ("edge_6u", "modulator_edge", ["fast"], {"iin": ["6u"], "tedge": ["1n", "3n", "5n"]}),
    ],
    "cpd": [
        ("cpd_typical", "modulator_cpd", ["typical"],
         {"iin": ["2u", "4u", "6u"], "cpd": ["10p", "20p", "30p", "50p"]}),
        ("cpd_corners", "modulator_cpd", ["slow", "fast"], {"iin": ["4u"], "cpd": ["50p"]}),
    ],
    "startup": [
        ("startup_typical", "startup_sweep", ["typical"], {"iin": ["0.1u", "4u", "7.9u"]}),
        ("startup_corners", "startup_sweep", ["slow", "fast"], {"iin": ["0.1u", "7.9u"]}),
    ],
}

LATE = (192, 128)      # settle, count: clocks 192 to 319, 37.5 to 62.5 us of the modulator deck
# fatal ngspice messages, the first found names the stop (a DC point that needed gmin or
# source stepping and was found in the end is no stop, nor is a "Warning: singular matrix"
# that ngspice prints on the way to a DC point it then finds)
STOP_PATTERNS = [r"Transient op failed[^\n]*", r"doAnalyses: TRAN:\s+Timestep too small[^\n]*",
                 r"tran simulation\(s\) aborted", r"^(?!Warning:).*singular matrix[^\n]*"]
FIG = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


class SweepError(RuntimeError):
    pass


def figures(text):
    """name = number lines (ngspice measures, post scripts), the last value of each name."""
    out = {}
    for line in text.splitlines():
        m = FIG.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


CELLS = ["bias", "coa", "dac", "comparator", "level_shifter"]


def spice_lines(text):
    """Netlist lines without comments, continuation lines joined, blanks collapsed."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = " ".join(line.split())
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckts(text, names=None):
    """{name: [lines]} of the .subckt blocks in a netlist (all, or those named)."""
    blocks, cur = {}, None
    for line in spice_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            cur = line.split()[1].lower()
            blocks[cur] = [line]
        elif cur is not None:
            blocks[cur].append(line)
            if low.startswith(".ends"):
                cur = None
    if names is not None:
        blocks = {k: v for k, v in blocks.items() if k in names}
    return blocks


def committed_circuit(commit):
    """The leaf cells and the modulator's two levels as in a commit of analog/."""
    blocks = {}
    for f in CELLS + ["modulator"]:
        text = subprocess.run(["git", "show", f"{commit}:analog/{f}.sp"], cwd=ROOT,
                              capture_output=True, text=True)
        if text.returncode != 0:
            raise SweepError(f"git show {commit}:analog/{f}.sp: {text.stderr.strip()}")
        blocks.update(subckts(text.stdout))
    return blocks


START_LINES = (".ic", ".nodeset")   # the deck's own start-up aids (the decks change too)


def start_lines(text):
    return [x for x in spice_lines(text) if x.lower().startswith(START_LINES)]


def run_circuit(d):
    """The same blocks as a run simulated them (cells.spice and the deck's run.sp), and the
    deck's .ic and .nodeset lines under the name 'deck'."""
    cells = (d / "cells.spice").read_text(errors="replace")
    blocks = subckts(cells)
    for name in extracted_cells(cells):
        # the layout's netlist, not analog/NAME.sp: its commit's GDS is what it follows
        blocks.pop(name, None)
    text = (d / "run.sp").read_text(errors="replace")
    blocks.update(subckts(text, {"modulator", "loop_filter"}))
    blocks["deck"] = start_lines(text)
    return blocks


# the drawn cells in the order the netlist column names them
DRAWN = {"coa": "COA", "dac": "DAC", "comparator": "comparator"}


def extracted_cells(cells_text):
    """The cells whose extracted netlist the run simulated (signoff heads each with a comment
    line '* NAME, extracted by Magic'), drawn cells first in DRAWN's order."""
    names = set(re.findall(r"^\*\s*(\S+), extracted by magic", cells_text.lower(), re.M))
    return [n for n in DRAWN if n in names] + sorted(names - set(DRAWN))


def netlist_label(cells_text):
    """The netlist column: 'COA extracted', 'COA, DAC, comparator extracted' or 'schematic'."""
    names = extracted_cells(cells_text)
    return ", ".join(DRAWN.get(n, n) for n in names) + " extracted" if names else "schematic"


def committed_deck(commit, bench):
    """.ic and .nodeset lines of the bench's deck in a commit (benches/modulator.sp for the
    modulator benches; benches/startup_sweep.sp holds none)."""
    if not bench.startswith("modulator"):
        return []
    res = subprocess.run(["git", "show", f"{commit}:benches/modulator.sp"], cwd=ROOT,
                         capture_output=True, text=True)
    if res.returncode != 0:
        raise SweepError(f"git show {commit}:benches/modulator.sp: {res.stderr.strip()}")
    return start_lines(res.stdout)


def circuit_change(run_blocks, ref_blocks):
    """Lines that differ from the commit, as '+line' / '-line' (empty: as committed)."""
    diff = []
    for name in sorted(set(run_blocks) | set(ref_blocks)):
        a, b = ref_blocks.get(name, []), run_blocks.get(name, [])
        diff += [f"-{x}" for x in a if x not in b] + [f"+{x}" for x in b if x not in a]
    return diff


def stamp(folder):
    p = SWEEPS / f"{folder}.stamp"
    if not p.exists():
        raise SweepError(f"{p}: missing (mk/sweeps.mk writes it before the sweep)")
    commit, started, cells = None, None, []
    for line in p.read_text().splitlines():
        key, _, val = line.partition(" ")
        if key == "commit":
            commit = val.strip()
        elif key == "started":
            started = val.strip()
        elif key == "analog":
            cells.append(val.strip())
    if not commit:
        raise SweepError(f"{p}: no commit")
    return {"commit": commit, "started": started, "cells": cells}


def run_dir_name(corner, params):
    # signoff names a run's folder by its parameters in alphabetical order
    return corner + "".join(f"_{k}_{params[k]}" for k in sorted(params))


def grid(params):
    keys = list(params)
    combos = [{}]
    for k in keys:
        combos = [dict(c, **{k: v}) for c in combos for v in params[k]]
    return combos


def find_stop(text):
    """The first fatal ngspice message of a run's log, or None. STOP_PATTERNS is in order of
    cause, so a run stopped by 'Error: incomplete or empty netlist' after an aborted tran is
    named by what aborted it."""
    for pat in STOP_PATTERNS:
        m = re.search(pat, text, re.M)
        if m:
            return m.group(0).strip()
    return None


def read_run(folder, bench, corner, params):
    d = SWEEPS / folder / "spec" / bench / run_dir_name(corner, params)
    log = d / "run.log"
    cmd = d / "run.log.cmd"
    if not log.exists() or not cmd.exists():
        raise SweepError(f"{d}: no run (run.log missing)")
    text = log.read_text(errors="replace")
    seconds = os.path.getmtime(log) - os.path.getmtime(cmd)
    stop = find_stop(text)
    figs = figures(text)
    post = d / "post.log"
    if post.exists():
        figs.update(figures(post.read_text(errors="replace")))
    if bench == "startup_sweep" and (d / "wave.dat").exists():
        # the post scripts again, on the wave that the run wrote (also before a stop)
        for mod in ("measure.startup_time", "measure.density"):
            res = subprocess.run([sys.executable, "-m", mod, str(d / "wave.dat"),
                                  "--iin", params["iin"]], cwd=ROOT, capture_output=True,
                                 text=True)
            if res.returncode == 0:
                figs.update(figures(res.stdout))
            elif stop is None:
                raise SweepError(f"{d}: {mod}: {res.stderr.strip()}")
    if bench == "modulator_cpd" and stop is None:
        # a later window of the same bitstream (measure/density.py's functions), and X1 at
        # the DC point the run starts from (the deck's states.dat: n1, n2, vcm, x1)
        from measure import density as dm
        try:
            t, clk, dout = dm.read_wave(d / "wave.dat")
            bits = dm.sample_bits(t, clk, dout, 0.6)
            figs["late_density_err"] = (dm.density(bits, LATE[0], LATE[1])
                                        - dm.parse_si(params["iin"]) / dm.FULL_SCALE)
            first = (d / "states.dat").read_text().splitlines()[1].split()
            figs["x1_start"] = float(first[7])
        except (dm.DensityError, OSError, IndexError, ValueError) as e:
            raise SweepError(f"{d}: {e}") from None
    if not (d / "cells.spice").exists() or not (d / "run.sp").exists():
        raise SweepError(f"{d}: no cells.spice or run.sp")
    cells_text = (d / "cells.spice").read_text(errors="replace")
    netlist = netlist_label(cells_text)
    r = {"folder": folder, "bench": bench, "corner": corner, "params": params,
         "seconds": seconds, "stop": stop, "figs": figs, "circuit": run_circuit(d),
         "netlist": netlist, "extracted": extracted_cells(cells_text)}
    if stop is None and "density_err" not in figs:
        raise SweepError(f"{d}: no stop message and no density_err (post.log unread?)")
    return r


_COMMITTED = {}
CHANGES = []          # distinct uncommitted circuits met, in order: (commit, diff lines)


def read_set(name):
    runs, stamps = [], {}
    for folder, bench, corners, params in SETS[name]:
        stamps[folder] = stamp(folder)
        for corner in corners:
            for p in grid(params):
                r = read_run(folder, bench, corner, p)
                r.update(stamps[folder])
                c = r["commit"]
                if c not in _COMMITTED:
                    _COMMITTED[c] = committed_circuit(c)
                ref = dict(_COMMITTED[c], deck=committed_deck(c, bench))
                for name in r["extracted"]:
                    ref.pop(name, None)
                diff = circuit_change(r["circuit"], ref)
                if diff:
                    key = (c, tuple(diff))
                    if key not in CHANGES:
                        CHANGES.append(key)
                        _CIRCUITS[key] = r["circuit"]
                    later = head_match(key)
                    r["cells_label"] = f"{c} + change {chr(ord('A') + CHANGES.index(key))}" + (
                        f" (= {later})" if later else "")
                else:
                    r["cells_label"] = c
                runs.append(r)
    return runs


def head_match(diff_key):
    """The current commit, if a run's uncommitted cells are exactly its committed ones."""
    res = subprocess.run(["git", "log", "-1", "--format=%h"], cwd=ROOT, capture_output=True,
                         text=True)
    head = res.stdout.strip()
    c, _ = diff_key
    if not head or head == c:
        return None
    if head not in _COMMITTED:
        _COMMITTED[head] = committed_circuit(head)
    run = dict(_CIRCUITS[diff_key])
    deck = run.pop("deck", [])
    return head if run == _COMMITTED[head] and not deck else None


_CIRCUITS = {}


def changes_text():
    if not CHANGES:
        return "Every run simulated the cells as committed."
    out = ["Cells, and the deck's .ic and .nodeset lines, that differed from their commit when "
           "a run started (uncommitted changes in analog/ and benches/: lines of each run's own "
           "netlist that are not in the commit's, or the reverse):", ""]
    for i, (c, diff) in enumerate(CHANGES):
        later = head_match((c, diff))
        note = f" (the cells of the later commit {later}, exactly)" if later else ""
        out.append(f"- change {chr(ord('A') + i)} on {c}{note}: " + "; ".join(
            f"`{x}`" for x in diff))
    return "\n".join(out)


def fmt(v, spec):
    return "-" if v is None else format(v, spec)


def run_label(r, keys):
    inputs = ", ".join(f"{k} = {r['params'][k]}" for k in keys)
    return f"{r['bench']}, {r['corner']}, {inputs}, {r['cells_label']}"


TPER = 195.3125e-9
SI = {"p": 1e-12, "n": 1e-9, "u": 1e-6}


def si(text):
    return float(text[:-1]) * SI[text[-1]] if text[-1] in SI else float(text)


def clock_phase(r, t):
    """Where in the clock a time falls: 'x ns into a rising/falling edge' or None.

    The decks' first rising edge is at tper/2 (modulator) or 10 us + tper/2 (start-up)."""
    first = TPER / 2 + (10e-6 if r["bench"] == "startup_sweep" else 0.0)
    tedge = si(r["params"].get("tedge", "1n"))
    ph = (t - first) % TPER
    if ph <= tedge:
        return f"{ph * 1e9:.1f} ns into a {tedge * 1e9:.0f} ns rising edge"
    if TPER / 2 <= ph <= TPER / 2 + tedge:
        return f"{(ph - TPER / 2) * 1e9:.1f} ns into a {tedge * 1e9:.0f} ns falling edge"
    return f"{ph * 1e9:.0f} ns after a rising edge"


def stopped_text(r):
    s = r["stop"]
    if s.startswith("Transient op failed"):
        return ("stopped at the DC point (gmin and source stepping failed: 'Transient op "
                "failed, timestep too small')")
    m = re.search(r"time = ([-+0-9.eE]+)", s)
    node = re.search(r'node "([^"]+)"', s)
    if m:
        t = float(m.group(1))
        return f"stopped at {t * 1e6:.2f} us, {clock_phase(r, t)}" + (
            f" ('timestep too small', node {node.group(1)})" if node else f" ({s[:40]})")
    return f"stopped ({s[:50]})"


def table_edge(runs):
    rows = ["| run (bench, corner, input, cells) | clock edge | ran through | density_err "
            "| N1 min .. max (V) | N2 min .. max (V) | run time (s) | netlist |",
            "|---|---|---|---|---|---|---|---|"]
    for r in runs:
        f = r["figs"]
        ok = r["stop"] is None
        rows.append("| {} | {} | {} | {} | {} | {} | {:.0f} | {} |".format(
            run_label(r, ["iin"]), r["params"]["tedge"][:-1] + " ns",
            "yes" if ok else "no, " + stopped_text(r),
            fmt(f.get("density_err") if ok else None, "+.4f"),
            rng(f, "n1") if ok else "-", rng(f, "n2") if ok else "-", r["seconds"],
            r["netlist"]))
    return "\n".join(rows)


def rng(f, n):
    lo, hi = f.get(f"{n}_min"), f.get(f"{n}_max")
    return "-" if lo is None or hi is None else f"{lo:.2f} .. {hi:.2f}"


def table_cpd(runs):
    rows = ["| run (bench, corner, input, cells) | Cpd | ran through | density_err "
            "| density_err, clocks 192 to 319 | X1 at the start (V) "
            "| N1 min .. max (V) | N2 min .. max (V) | VCM (V) | run time (s) | netlist |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in runs:
        f = r["figs"]
        ok = r["stop"] is None
        rows.append("| {} | {} pF | {} | {} | {} | {} | {} | {} | {} | {:.0f} | {} |"
                    .format(run_label(r, ["iin"]), r["params"]["cpd"][:-1],
                            "yes" if ok else "no, " + stopped_text(r),
                            fmt(f.get("density_err") if ok else None, "+.4f"),
                            fmt(f.get("late_density_err") if ok else None, "+.4f"),
                            fmt(f.get("x1_start") if ok else None, ".2f"),
                            rng(f, "n1") if ok else "-", rng(f, "n2") if ok else "-",
                            fmt(f.get("vcm_avg") if ok else None, ".3f"), r["seconds"],
                            r["netlist"]))
    return "\n".join(rows)


def table_startup(runs):
    rows = ["| run (bench, corner, input, cells) | ran through | settled "
            "| start-up (us after ramp) | first good window complete (us) | clocks "
            "| leaves its first rail (us) | density_err of the tail "
            "| density_err, 64 + 256 clocks | N1, N2 over 100 to 150 us (V) | run time (s) "
            "| netlist |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in runs:
        f = r["figs"]
        ok = r["stop"] is None
        measured = "settled" in f
        if ok and not measured:
            raise SweepError(f"{r['folder']} {r['corner']} {r['params']}: no start-up figures")
        through = "yes" if ok else "no, " + stopped_text(r) + (
            f"; figures from the {f['startup_bits']:.0f} clocks before the stop"
            if measured else "; too few clocks before the stop for a figure")
        if not measured:
            settled = "-"
        elif f["settled"] == 1:
            settled = "yes"
        else:
            settled = "no: last bad window at {:.2f} us".format(f.get("last_bad_us", float("nan")))
        states = "-" if not ok else f"{rng(f, 'n1')}; {rng(f, 'n2')}"
        rows.append("| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {:.0f} | {} |"
                    .format(run_label(r, ["iin"]), through, settled,
                            fmt(f.get("startup_us"), ".2f"), fmt(f.get("ready_us"), ".2f"),
                            fmt(f.get("startup_clocks"), ".0f"),
                            fmt(f.get("first_toggle_us"), ".2f") if measured else "-",
                            fmt(f.get("tail_density_err"), "+.4f"),
                            fmt(f.get("density_err"), "+.4f"), states, r["seconds"],
                            r["netlist"]))
    return "\n".join(rows)


TABLES = {"edge": table_edge, "cpd": table_cpd, "startup": table_startup}


def provenance(runs):
    lines = []
    seen = set()
    for r in runs:
        if r["folder"] in seen:
            continue
        seen.add(r["folder"])
        cells = ("uncommitted changes in analog/: " + ", ".join(r["cells"])) if r["cells"] \
            else "no uncommitted change in analog/"
        lines.append(f"- build/sweeps/{r['folder']} (started {r['started']}): commit "
                     f"{r['commit']}, {cells}")
    return "\n".join(lines)


def summary(name, runs):
    ok = [r for r in runs if r["stop"] is None]
    bad = [r for r in runs if r["stop"] is not None]
    s = [f"{len(ok)} of {len(runs)} runs ran through"]
    if ok and name != "startup":
        w = max(ok, key=lambda r: abs(r["figs"]["density_err"]))
        s.append(f"largest |density_err| {w['figs']['density_err']:+.4f} "
                 f"({w['corner']}, " + ", ".join(f"{k} = {v}" for k, v in w["params"].items()) + ")")
    late = [r for r in ok if "late_density_err" in r["figs"]]
    if late:
        w = max(late, key=lambda r: abs(r["figs"]["late_density_err"]))
        s.append(f"over clocks 192 to 319, largest |density_err| "
                 f"{w['figs']['late_density_err']:+.4f} ({w['corner']}, "
                 + ", ".join(f"{k} = {v}" for k, v in w["params"].items()) + ")")
    if name == "startup":
        uns = [r for r in runs if r["figs"].get("settled") == 0]
        st = [r for r in runs if r["figs"].get("settled") == 1]
        if st:
            w = max(st, key=lambda r: r["figs"]["startup_us"])
            s.append(f"longest start-up {w['figs']['startup_us']:.2f} us ({w['corner']}, "
                     f"iin = {w['params']['iin']})")
        if uns:
            s.append("not settled within the run: " + ", ".join(
                f"{r['corner']} {r['params']['iin']}" for r in uns))
    if bad:
        s.append("stopped: " + ", ".join(
            f"{r['corner']} " + " ".join(f"{k}={v}" for k, v in r["params"].items())
            for r in bad))
    times = [r["seconds"] for r in ok]
    if times:
        s.append(f"run times {min(times):.0f} to {max(times):.0f} s (one ngspice thread, "
                 f"several runs at once)")
    return "; ".join(s) + "."


INTRO = {
    "edge": """## Clock edge time

`make edge-sweep`: benches/modulator.sp (64 settling and 256 counted clocks) with the clock's
0-100% edge time tedge = 1, 3 and 5 ns from 50 ohm, its flat top tper/2 - tedge, so that
the period stays 195.3125 ns and the clock is high for half of it at mid-swing. 4 uA at the
three corners, 6 uA at fast. density_err by measure/density.py; N1 and N2 over 12.5 to
62.5 us from the deck. A stopped run gives no figure; its stop is quoted from ngspice.""",
    "cpd": """## Photodiode capacitance

`make cpd-sweep`: benches/modulator.sp with the photodiode's Cpd (benches/channel_bench.inc,
20 pF unless swept) at 10, 20, 30 and 50 pF and 2, 4 and 6 uA at typical, and 50 pF at 4 uA
at slow and fast; 1 ns clock edges. N1, N2 and VCM over 12.5 to 62.5 us from the deck.
density_err is the row's window (clocks 64 to 319, from 12.5 us); "clocks 192 to 319" is the
same bitstream from 37.5 us (measure/density.py's functions, 128 clocks: one bit is 0.0078).
"X1 at the start" is the deck's DC point, from which the loop must first recharge Cpd
through Rs to the virtual ground's level (about 1.48 V at typical) with at most 8 uA less
the input.""",
    "startup": """## Start-up time

`make startup-times`: benches/startup_sweep.sp, VDD and VDDL ramped from 0 V in 10 us, the
clock from the ramp's end, 150 us in all (716 clocks after the ramp), 20 pF and 1 ns edges.
Start-up time (measure/startup_time.py): from the end of the ramp to the first clock after
which every later 64-clock window's ones-density stays within 0.02 + 1/64 of iin / 8 uA, with
at least 256 such windows checked; "first good window complete" is that window's last
clock. The tail's density error is over every bit from the start-up clock to the end
(about 650 clocks); density_err, 64 + 256 clocks, is the start-up row's measure on the
same run. At 0.1 and 7.9 uA one window cannot tell a running loop from one on a rail (a
window of zeros is within 0.036 of 0.0125): "leaves its first rail" is the first bit that
differs from the first bit after the ramp, the first DAC decision the loop changes. The
recorder runs measure/startup_time.py and measure/density.py again on each run's wave;
for a run that ngspice stopped, on the part before the stop (states are then not tabled).""",
}


def old_section(text, heading):
    """The section of an earlier doc/sweeps.md that starts at the line `heading`, up to the next
    '## ' heading (or the end), without its trailing blank lines."""
    lines = text.splitlines()
    if heading not in lines:
        raise SweepError(f"the earlier file has no section '{heading}' to keep")
    i = lines.index(heading)
    j = next((k for k in range(i + 1, len(lines)) if lines[k].startswith("## ")), len(lines))
    return "\n".join(lines[i:j]).rstrip()


KEPT_NOTE = ("(Kept from the earlier file: these runs are not in build/sweeps/ and were not rerun "
             "with this file's other sections.)")


def set_present(name):
    """True if every run folder's stamp of the set is in build/sweeps."""
    return all((SWEEPS / f"{folder}.stamp").exists() for folder, *_ in SETS[name])


def main(argv=None):
    ap = argparse.ArgumentParser(description="tables of the whole-modulator sweeps")
    ap.add_argument("what", choices=["table", "doc"])
    ap.add_argument("set", nargs="?", choices=list(SETS))
    ap.add_argument("--out", default=None)
    ap.add_argument("--keep", action="store_true",
                    help="doc: keep a set's section (and the cells it cites) from the earlier "
                         "--out file where the set's runs are not in build/sweeps")
    a = ap.parse_args(argv)
    try:
        if a.what == "table":
            if not a.set:
                ap.error("table needs a set: edge, cpd or startup")
            runs = read_set(a.set)
            text = "\n\n".join([INTRO[a.set], TABLES[a.set](runs), summary(a.set, runs),
                                "Runs:\n\n" + provenance(runs), changes_text()]) + "\n"
        else:
            parts = ["Generated by measure/sweeps.py (`make sweeps-doc`"
                     + (", here `make edge-doc`, which keeps the sections not rerun" if a.keep else "")
                     + ") from the runs in build/sweeps/; rerun to renew, do not edit.",
                     "# Whole-modulator sweeps",
                     "Transistor-level transients of the whole modulator (analog/modulator.sp; "
                     "the cells that the netlist column names as extracted from their layouts, "
                     "the other cells as schematics with junction areas and "
                     "estimated wire loads), dev/sweeps.toml, `signoff "
                     "sim` at the locked corners (typical: tt, 3.3 V, 27 C; slow: ss, 3.135 V, "
                     "0 C, res and cap wcs; fast: ff, 3.465 V, 70 C, bcs). Every row names its "
                     "run: bench, corner, input and the commit of the cells it ran; run times "
                     "are one ngspice thread each, several runs at once on a shared machine. "
                     f"Written {datetime.date.today().isoformat()}."]
            earlier = None
            if a.keep:
                if not a.out or not pathlib.Path(a.out).exists():
                    raise SweepError("--keep needs the earlier file as --out")
                earlier = pathlib.Path(a.out).read_text()
            kept = []
            for name in SETS:
                if earlier is not None and not set_present(name):
                    heading = INTRO[name].splitlines()[0]
                    kept.append(heading[3:])
                    kept_text = old_section(earlier, heading)
                    if not kept_text.endswith(KEPT_NOTE):
                        kept_text += "\n\n" + KEPT_NOTE
                    parts += [kept_text]
                    continue
                runs = read_set(name)
                parts += [INTRO[name], TABLES[name](runs), summary(name, runs),
                          "Runs:\n\n" + provenance(runs)]
            parts += ["## Cells simulated", changes_text()]
            if kept:
                prev = "## Cells simulated by the kept sections"
                src = prev if prev in earlier.splitlines() else "## Cells simulated"
                parts += [prev + "\n\n" + old_section(earlier, src).split("\n", 1)[1].strip()]
                parts[2] += (" Sections kept from the earlier file (" + ", ".join(kept)
                             + ") keep their own runs and dates.")
            text = "\n\n".join(parts) + "\n"
    except SweepError as e:
        print(f"sweeps: {e}", file=sys.stderr)
        return 2
    if a.out:
        pathlib.Path(a.out).parent.mkdir(parents=True, exist_ok=True)
        pathlib.Path(a.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
