"""Short tests of benches/coa_loop_load.py's ASCII raw reader and node filter (own cases)."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("coa_loop_load", ROOT / "benches/coa_loop_load.py")
cll = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cll)

RAW = """Title: dc
Date: today
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(n1)\tvoltage
\t2\ti(vsup)\tcurrent
Values:
 0\t0.000000e+00
\t1.650000e+00
\t-2.0e-04
 1\t4.000000e-06
\t1.640000e+00
\t-2.1e-04
"""


def test_reads_each_point_in_order(tmp_path):
    p = tmp_path / "dc.raw"
    p.write_text(RAW)
    v = cll.read_raw(p)
    assert v["v(n1)"] == [1.65, 1.64]          # first point first, last point last
    assert v["v(v-sweep)"] == [0.0, 4e-6]
    assert v["i(vsup)"] == [-2.0e-4, -2.1e-4]   # sign kept


def test_short_file_fails(tmp_path):
    p = tmp_path / "dc.raw"
    p.write_text(RAW.rsplit("\n", 3)[0] + "\n")  # the last point cut short
    with pytest.raises(cll.blocks.BlockError):
        cll.read_raw(p)


def test_not_raw_fails(tmp_path):
    p = tmp_path / "dc.raw"
    p.write_text("ngspice: error\n")
    with pytest.raises(cll.blocks.BlockError):
        cll.read_raw(p)


def test_node_filter():
    assert cll.node_of("v(xcoa1.zp)") == "xcoa1.zp"
    assert cll.node_of("v(n1)") == "n1"
    assert cll.node_of("i(vsup)") is None
    assert cll.node_of("v(v-sweep)") is None
    assert cll.node_of("v(n.xcoa1.x3.nsg13_hv_nmos#di)") is None


def test_tags_keep_sign():
    assert cll.tag(-8e-6) == "m8u"
    assert cll.tag(4e-6) == "p4u"
