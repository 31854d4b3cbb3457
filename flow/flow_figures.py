"""Figures of the decimator's flow run (bench decimator_flow), from its logs.

    python3 flow/flow_figures.py --route 5_2_route.log --timing slow=timing_slow.log \
        --timing fast=timing_fast.log

Each timing log is one OpenROAD run of flow/signoff_timing.tcl at one corner and
holds exactly one 'worst_setup_ns X' and one 'worst_hold_ns X' line. The route log is
the detailed router's; its last 'Number of violations = N' is the count after the final
iteration. Prints each corner's slack, then

    setup_slack_ns = worst setup slack over the corners
    hold_slack_ns = worst hold slack over the corners
    route_violations = N

Exits 1, printing no figure, on a missing file, a missing or repeated line, a value that
is not a finite number, or fewer than two corners.
"""

import argparse
import math
import re
import sys

_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class FigureError(Exception):
    """A log that can't give its figure."""


def read_text(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return f.read()
    except OSError as e:
        raise FigureError(f"can't read {path}: {e.strerror}") from e


def slack(text, key, path):
    """The one value of a 'KEY X' line."""
    found = re.findall(rf"^{key} {_NUM}\s*$", text, flags=re.M)
    if len(found) != 1:
        raise FigureError(f"{path}: {len(found)} '{key}' lines, expected 1")
    value = float(found[0])
    if not math.isfinite(value):
        raise FigureError(f"{path}: {key} is {found[0]}")
    return value


def route_violations(text, path):
    """The router's last violation count."""
    found = re.findall(r"Number of violations = (\d+)", text)
    if not found:
        raise FigureError(f"{path}: no 'Number of violations' line")
    return int(found[-1])


def worst(values):
    """The smallest slack and its corner, from (corner, value) pairs."""
    if not values:
        raise FigureError("no corner")
    return min(values, key=lambda cv: cv[1])


def figures(route_log, timing_logs):
    """timing_logs: (corner, path) pairs. Returns the lines to print."""
    if len(timing_logs) < 2:
        raise FigureError("the flow is judged at two corners at least (slow, fast)")
    setups, holds, lines = [], [], []
    for corner, path in timing_logs:
        text = read_text(path)
        s = slack(text, "worst_setup_ns", path)
        h = slack(text, "worst_hold_ns", path)
        setups.append((corner, s))
        holds.append((corner, h))
        lines.append(f"{corner} corner: setup slack {s:.3f} ns, hold slack {h:.3f} ns")
    viol = route_violations(read_text(route_log), route_log)
    ws, wh = worst(setups), worst(holds)
    lines.append(f"worst setup at {ws[0]}, worst hold at {wh[0]}")
    lines += [
        f"setup_slack_ns = {ws[1]:.3f}",
        f"hold_slack_ns = {wh[1]:.3f}",
        f"route_violations = {viol}",
    ]
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--route", required=True, help="detailed route log (5_2_route.log)")
    ap.add_argument("--timing", action="append", default=[], metavar="CORNER=LOG",
                    help="one corner's timing log, once per corner")
    args = ap.parse_args(argv)
    try:
        pairs = []
        for item in args.timing:
            corner, sep, path = item.partition("=")
            if not sep or not corner or not path:
                raise FigureError(f"--timing {item!r}: expected CORNER=LOG")
            pairs.append((corner, path))
        lines = figures(args.route, pairs)
    except FigureError as e:
        print(f"flow_figures: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
