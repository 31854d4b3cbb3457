"""flow/flow_figures.py: worst slack over the corners and the router's last count."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402

ROUTE = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 327.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 46.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
"""


def timing(setup, hold):
    return f"report lines\nworst_setup_ns {setup}\nworst_hold_ns {hold}\n"


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


def run(tmp_path, slow, fast, route=ROUTE):
    r = write(tmp_path, "route.log", route)
    s = write(tmp_path, "slow.log", slow)
    f = write(tmp_path, "fast.log", fast)
    return flow_figures.figures(r, [("slow", s), ("fast", f)])


def figure(lines, name):
    vals = [ln.split(" = ")[1] for ln in lines if ln.startswith(name + " = ")]
    assert len(vals) == 1
    return float(vals[0])


def test_worst_of_each_in_both_orders(tmp_path):
    # setup worse at slow, hold worse at fast, then the other way round
    a = run(tmp_path, timing(12.5, 0.40), timing(30.0, 0.125))
    assert figure(a, "setup_slack_ns") == 12.5
    assert figure(a, "hold_slack_ns") == 0.125
    b = run(tmp_path, timing(30.0, 0.125), timing(12.5, 0.40))
    assert figure(b, "setup_slack_ns") == 12.5
    assert figure(b, "hold_slack_ns") == 0.125


def test_negative_slack_kept_with_its_sign(tmp_path):
    lines = run(tmp_path, timing(-0.250, 0.3), timing(1.0, -0.031))
    assert figure(lines, "setup_slack_ns") == -0.25
    assert figure(lines, "hold_slack_ns") == -0.031


def test_last_violation_count(tmp_path):
    assert figure(run(tmp_path, timing(1, 1), timing(1, 1)), "route_violations") == 3
    clean = ROUTE + "[INFO DRT-0199]   Number of violations = 0.\n"
    assert figure(run(tmp_path, timing(1, 1), timing(1, 1), clean), "route_violations") == 0


@pytest.mark.parametrize("slow", [
    "nothing here\n",                                   # no slack lines
    "worst_setup_ns 1.0\n",                             # hold missing
    timing(1.0, 0.2) + "worst_hold_ns 0.1\n",           # hold twice
    "worst_setup_ns nan\nworst_hold_ns 0.2\n",          # not a number
    "worst_setup_ns 1.0e400\nworst_hold_ns 0.2\n",      # not finite
    "",                                                 # empty (truncated)
])
def test_garbled_timing_fails(tmp_path, slow):
    with pytest.raises(flow_figures.FigureError):
        run(tmp_path, slow, timing(1.0, 0.2))


def test_route_without_count_fails(tmp_path):
    with pytest.raises(flow_figures.FigureError):
        run(tmp_path, timing(1, 1), timing(1, 1), "[INFO DRT-0195] Start routing\n")


def test_missing_file_fails(tmp_path):
    s = write(tmp_path, "slow.log", timing(1, 1))
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(str(tmp_path / "none.log"), [("slow", s), ("fast", s)])


def test_one_corner_is_not_enough(tmp_path):
    r = write(tmp_path, "route.log", ROUTE)
    s = write(tmp_path, "slow.log", timing(1, 1))
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(r, [("slow", s)])


def test_command_line_prints_nothing_on_failure(tmp_path):
    r = write(tmp_path, "route.log", ROUTE)
    s = write(tmp_path, "slow.log", timing(2.0, 0.5))
    bad = write(tmp_path, "fast.log", "worst_setup_ns 1.0\n")
    cmd = [sys.executable, str(ROOT / "flow" / "flow_figures.py"), "--route", r,
           "--timing", f"slow={s}", "--timing", f"fast={bad}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    assert p.returncode == 1
    assert " = " not in p.stdout
    cmd[-1] = f"fast={s}"
    p = subprocess.run(cmd, capture_output=True, text=True)
    assert p.returncode == 0
    assert "setup_slack_ns = 2.000" in p.stdout
    assert "route_violations = 3" in p.stdout
