"""flow/logic_power.sh: logic power of the synthesised decimator from a bitstream.

Known answer: with an all-zeros stream the data stay static and the power is that of
the clocked registers, which OpenSTA also gives from the clock's own definition (two
transitions a period) with the inputs held; the two must agree, so the VCD's activity,
time scale and duration are read right. A random stream must cost more, and the same
stream twice must give the same average. Garbled, truncated and missing inputs fail.
"""

import os
import random
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "logic_power.sh"
LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def run(tmp_path, name, lines):
    bits = tmp_path / f"{name}.txt"
    bits.write_text("".join(f"{b}\n" for b in lines))
    work = tmp_path / name
    env = dict(os.environ, SIGNOFF_DIR=str(work))
    p = subprocess.run([str(SCRIPT), str(bits)], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=600)
    return p, work / "logic_power"


def figure(p):
    found = re.findall(r"^logic_mw = ([0-9.eE+-]+)$", p.stdout, flags=re.M)
    assert p.returncode == 0, p.stderr
    assert len(found) == 1
    return float(found[0])


def random_bits(n, seed):
    r = random.Random(seed)
    return [r.randint(0, 1) for _ in range(n)]


def sta_total_w(tcl, tmp_path):
    path = tmp_path / "check.tcl"
    path.write_text(tcl)
    p = subprocess.run(["sta", "-no_splash", "-exit", str(path)], capture_output=True,
                       text=True, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    m = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", p.stdout, flags=re.M)
    assert m, p.stdout
    return float(m.group(1))


@pytest.fixture(scope="module")
def zeros(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("zeros")
    p, work = run(tmp, "zeros", [0] * 2048)
    return figure(p), work, tmp


def test_all_zeros_equals_clock_only_power(zeros):
    mw, work, tmp = zeros
    lib = Path(os.environ["PDK_ROOT"]) / LIB
    tcl = f"""read_liberty {lib}
read_verilog {work / 'decimator_gates.v'}
link_design decimator_gates
create_clock -name clkl -period 195.3125 [get_ports clk]
set_power_activity -input -activity 0.0 -duty 0.0
report_power -digits 6
"""
    clock_only_mw = sta_total_w(tcl, tmp) * 1e3
    assert 0.005 < clock_only_mw < 0.5
    assert mw == pytest.approx(clock_only_mw, rel=0.03)


def test_activity_costs_power(zeros, tmp_path):
    mw0 = zeros[0]
    mw1 = figure(run(tmp_path, "random", random_bits(2048, 7))[0])
    assert mw1 > 1.1 * mw0


def test_same_stream_twice_same_average(tmp_path):
    bits = random_bits(1024, 3)
    once = figure(run(tmp_path, "once", bits)[0])
    twice = figure(run(tmp_path, "twice", bits + bits)[0])
    assert twice == pytest.approx(once, rel=0.03)


@pytest.mark.parametrize("name,lines", [
    ("garbled", [0, 1] * 300 + [2] + [0] * 100),     # a 2 among the bits
    ("word", ["x"] + [0] * 600),                     # not a bit
    ("two_per_line", ["0 1"] * 600),                 # two bits on a line
    ("truncated", [0, 1] * 100),                     # 200 bits: under 2 words
    ("empty", []),
])
def test_bad_stream_fails(tmp_path, name, lines):
    p, _ = run(tmp_path, name, lines)
    assert p.returncode != 0
    assert "logic_mw" not in p.stdout


def test_missing_file_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "w"))
    p = subprocess.run([str(SCRIPT), str(tmp_path / "none.txt")], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert "logic_mw" not in p.stdout
