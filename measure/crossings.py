#!/usr/bin/env python3
"""The crossings table (doc/crossings.md) from `signoff sim dev/crossings.toml` runs.

    python3 -m measure.crossings RUNROOT [--out FILE] [--run TEXT]

RUNROOT holds one folder a bench (build/crossings/BENCH, each the --out of one signoff sim),
with each run's log at BENCH/spec/BENCH/CORNER[_iin_4u]/run.log, or command.log for a command
bench (and a post script's at post.log beside it). Every figure is read from the "name = number" lines that the bench printed. A figure that is missing, or that a run
printed before an ngspice error voided it, is tabled as "stopped" with the reason the log gives; a figure outside the specification's limit (or the
project's own isi and psr rows) is marked MISS, and one outside a design aim (a stack's
headroom or a device's saturation margin below 0, wrong comparator decisions, bias settling
beyond 15 us) is marked "aim"; one outside a limit that binds at the slow corner only, at another crossing, is
marked "(b)". The table is printed, or written to --out. The exit status
is 0 when every run was found and read (misses and stopped runs are results, not errors),
and 1 when a run's folder or log is missing.
"""
import argparse
import fnmatch
import math
import pathlib
import re
import sys

# (corner name in dev/crossings.toml, column heading)
CROSSINGS = [
    ("slow", "(a) ss 3.135 V 0 C, RC wcs"),
    ("fast_hot_low", "(b) ff 3.135 V 70 C, RC bcs"),
    ("slow_hot", "(c) ss 3.135 V 70 C, RC wcs"),
    ("ss_rc_bcs", "(d1) ss 3.3 V 27 C, RC bcs"),
    ("ff_rc_wcs", "(d2) ff 3.3 V 27 C, RC wcs"),
]

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
# the reason a run gives for stopping, most telling first
STOP_PATTERNS = [
    re.compile(r"no figure", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"^\s*error\b.*", re.I),
    re.compile(r"measure .*failed|failed.*measure", re.I),
    re.compile(r"no convergence|iteration limit reached|gmin stepping failed|source stepping failed", re.I),
    # not the "Warning: singular matrix" that ngspice prints on the way to a DC point it finds
    re.compile(r"^(?!\s*warning:).*singular matrix", re.I),
]
# any of these voids a run even where figures were printed before it (signoff voids a run on
# any ngspice error)
VOIDING = re.compile(r"^\s*error\b|timestep too small|no figure", re.I)


class CrossingsError(RuntimeError):
    pass


def read_figures(text):
    """{name: value} of the "name = number" lines (the last of a name wins, as signoff reads it)."""
    fig = {}
    for ln in text.splitlines():
        m = LINE.match(ln)
        if m:
            fig[m.group(1)] = float(m.group(2))
    return fig


def stop_reason(text):
    lines = text.splitlines()
    for p in STOP_PATTERNS:
        for ln in lines:
            if p.search(ln):
                return ln.strip()[:140]
    return "no figure printed"


def voided(text):
    return any(VOIDING.search(ln) for ln in text.splitlines())


def least(fig, pattern):
    """(name, value) of the smallest figure whose name matches the glob pattern; None when none does."""
    items = [(k, v) for k, v in fig.items() if fnmatch.fnmatchcase(k, pattern)]
    if not items:
        return None
    return min(items, key=lambda kv: (kv[1], kv[0]))


class Limit:
    """A bound on a figure: lo and/or hi (on |value| where absolute), binding at the corners
    named (all when None). check() gives "met", "miss", or "not binding" for a value outside
    the bound at a corner where it does not bind."""

    def __init__(self, lo=None, hi=None, absolute=False, corners=None):
        self.lo, self.hi, self.absolute, self.corners = lo, hi, absolute, corners

    def check(self, v, corner):
        x = abs(v) if self.absolute else v
        ok = (self.lo is None or x >= self.lo) and (self.hi is None or x <= self.hi)
        if ok:
            return "met"
        if self.corners is not None and corner not in self.corners:
            return "not binding"
        return "miss"


def at_least(x, corners=None):
    return Limit(lo=x, corners=corners)


def at_most(x):
    # a lone maximum on a magnitude: a negative value is garbled, not met (as signoff reads it)
    return Limit(lo=0, hi=x)


def within(x):
    return Limit(hi=x, absolute=True)


# (bench, figure, unit, limit text, kind, Limit); figure "least:GLOB" picks the smallest of the figures it matches
ROWS = [
    ("coa_ac", "dc_gain_db", "dB", ">= 70 at slow", "MISS", at_least(70, {"slow"})),
    ("coa_ac", "ugf_mhz", "MHz", ">= 15 at slow", "MISS", at_least(15, {"slow"})),
    ("coa_loop", "pm1_deg", "deg", ">= 55", "MISS", at_least(55)),
    ("coa_loop", "pm2_deg", "deg", ">= 55", "MISS", at_least(55)),
    ("coa_loop", "pm_deg", "deg", ">= 55", "MISS", at_least(55)),
    ("coa_loop_load", "pm_load_deg", "deg", ">= 55", "MISS", at_least(55)),
    ("coa_op", "hr_tl", "V", ">= 0 (0.3 V kept)", "aim", at_least(0)),
    ("coa_op", "least:hr_*", "V", ">= 0", "aim", at_least(0)),
    ("coa_op", "least:*_sat", "V", ">= 0", "aim", at_least(0)),
    ("noise", "in_rms_na", "nA", "<= 0.3", "MISS", at_most(0.3)),
    ("dac_char", "idac1_ua", "uA", "-", None, None),
    ("dac_char", "isi_fc", "fC", "within +-0.78", "MISS", within(0.78)),
    ("dac_char", "overlap_ns", "ns", "-", None, None),
    ("comparator_char", "offset_mv", "mV", "-", None, None),
    ("comparator_char", "delay_ns", "ns", "-", None, None),
    ("comparator_char", "errors", "", "0", "aim", at_most(0)),
    ("level_shifter_char", "tpd_rise_ns", "ns", "-", None, None),
    ("level_shifter_char", "tpd_fall_ns", "ns", "-", None, None),
    ("level_shifter_char", "iavg_ua", "uA", "-", None, None),
    ("level_shifter_char", "ileak_hi_pa", "pA", "-", None, None),
    ("level_shifter_char", "ileak_lo_pa", "pA", "-", None, None),
    ("bias_startup", "settle_us", "us", "<= 15", "aim", at_most(15)),
    ("bias_startup", "vret_ripple_mv", "mV", "-", None, None),
    ("bias_startup", "vret_vcm_sq_mv", "mV", "-", None, None),
    ("bias_startup", "bias_idd_ua", "uA", "-", None, None),
    ("psr", "psr_ua_v", "uA/V", "<= 0.1", "MISS", at_most(0.1)),
    ("modulator", "density", "", "-", None, None),
    ("modulator", "density_err", "", "within +-0.02", "MISS", within(0.02)),
    ("model_sndr", "sndr_db", "dB", ">= 70", "MISS", at_least(70)),
]


def run_dir(root, bench, corner):
    base = pathlib.Path(root) / bench / "spec" / bench
    if not base.is_dir():
        raise CrossingsError(f"{base}: no runs of {bench}")
    hits = [d for d in base.iterdir() if d.is_dir() and (d.name == corner or d.name.startswith(corner + "_iin_"))]
    if len(hits) != 1:
        raise CrossingsError(f"{base}: {len(hits)} run folders for corner {corner}")
    return hits[0]


def fmt(v):
    if v == 0 or 0.01 <= abs(v) < 1e4:
        return f"{v:.3g}" if abs(v) < 10 else f"{v:.1f}"
    return f"{v:.3g}"


# figures whose spread is in their fourth or fifth digit
FORMATS = {"idac1_ua": "{:.4f}", "density": "{:.4f}", "density_err": "{:+.4f}"}


def cell(fig, text, figure, kind, limit, corner):
    """(text, what, reason) of one figure at one crossing: what is None, kind (a miss),
    "not binding" or "stopped"; reason is the log's line for a stop."""
    if figure.startswith("least:"):
        got = least(fig, figure.split(":", 1)[1])
        v = None if got is None else got[1]
        s = "" if got is None else f"{fmt(got[1])} ({got[0]})"
    else:
        v = fig.get(figure)
        if v is not None and not math.isfinite(v):
            v = None
        s = "" if v is None else FORMATS.get(figure, "{}").format(v if figure in FORMATS else fmt(v))
    checked = "met" if (v is None or limit is None) else limit.check(v, corner)
    if v is None or voided(text):
        printed = ""
        if v is not None:
            printed = f" (printed {s} before{', outside the ' + kind if checked == 'miss' else ''})"
        return "stopped" + printed, "stopped", stop_reason(text)
    if checked == "miss":
        return f"**{s} {kind}**", kind, None
    if checked == "not binding":
        return f"{s} (b)", "not binding", None
    return s, None, None


def read_run(root, bench, corner):
    d = run_dir(root, bench, corner)
    # a deck bench logs to run.log; a command bench (coa_loop_load, model_sndr) to command.log
    logs = [d / n for n in ("run.log", "command.log") if (d / n).is_file()]
    if len(logs) != 1:
        raise CrossingsError(f"{d}: {len(logs)} of run.log and command.log (the run did not start, "
                             "or the folder holds two runs)")
    log = logs[0]
    text = log.read_text(errors="replace")
    post = log.with_name("post.log")  # a post script's figures (the modulator's density)
    if post.is_file():
        text += "\n" + post.read_text(errors="replace")
    return read_figures(text), text


def build(root):
    """(markdown table, notes): the table, then each stop's reason by number and a list of
    (bench, figure, corner, what) for every miss, stop and non-binding excursion."""
    heads = ["bench", "figure", "limit"] + [h for _, h in CROSSINGS]
    out = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    notes, reasons, logs = [], {}, {}
    for bench, figure, unit, lim, kind, limit in ROWS:
        row = [bench, figure + (f" ({unit})" if unit else ""), lim]
        for corner, _ in CROSSINGS:
            if (bench, corner) not in logs:
                logs[(bench, corner)] = read_run(root, bench, corner)
            fig, text = logs[(bench, corner)]
            s, what, reason = cell(fig, text, figure, kind, limit, corner)
            if reason is not None:
                key = (bench, reason)
                if key not in reasons:
                    reasons[key] = len(reasons) + 1
                s = s.replace("stopped", f"stopped [{reasons[key]}]", 1)
            row.append(s)
            if what:
                notes.append((bench, figure, corner, what))
        out.append("| " + " | ".join(row) + " |")
    foot = "".join(f"[{n}] {r if r.startswith(b + ':') else b + ': ' + r}\n\n" for (b, r), n in reasons.items())
    return "\n".join(out) + "\n\n" + foot, notes


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("root", type=pathlib.Path)
    ap.add_argument("--out", type=pathlib.Path)
    a = ap.parse_args(argv)
    try:
        table, notes = build(a.root)
    except CrossingsError as e:
        print(f"measure/crossings.py: {e}", file=sys.stderr)
        return 1
    text = table + "".join(f"- {w}: {b}.{f} at {c}\n" for b, f, c, w in notes if w != "stopped")
    if a.out:
        a.out.parent.mkdir(parents=True, exist_ok=True)
        a.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
