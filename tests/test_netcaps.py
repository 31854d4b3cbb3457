"""Tests of measure/netcaps.py on small extracted netlists with capacitances known by hand."""
import pytest

from measure import netcaps

# By hand: OP 2 + 0.5 = 2.5 fF, ON 0.5 + 1.5 = 2.0 fF (the OP-ON 0.5 fF in both), OP - ON = +0.5;
# DP 3 + 1 (continued line) = 4 fF, DN 1 fF, DP - DN = +3. Mixed case and units as Magic and hand
# netlists write them; the transistor line and the comment are not capacitors.
NETLIST = """* comparator, extracted by Magic
.subckt comparator VDD VSS INP INN CLK Q QB
X0 OP ON DP VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.6u
Cw0 OP VSS 2e-15
Cw1 op ON 0.5f
Cw2 ON VSS 1.5fF
Cw3 DP VSS 3e-15
Cw4 dp
+ VDD 1e-15
Cw5 dn VSS 1f
.ends
"""


def test_known_answer():
    f = netcaps.pair_figures(NETLIST, [("OP", "ON"), ("DP", "DN")])
    assert f["c_OP_ff"] == pytest.approx(2.5)
    assert f["c_ON_ff"] == pytest.approx(2.0)
    assert f["d_OP_ON_ff"] == pytest.approx(0.5)
    assert f["c_OP_ON_ff"] == pytest.approx(0.5)
    assert f["c_DP_ff"] == pytest.approx(4.0)
    assert f["c_DN_ff"] == pytest.approx(1.0)
    assert f["d_DP_DN_ff"] == pytest.approx(3.0)
    assert f["c_DP_DN_ff"] == pytest.approx(0.0)


def test_both_orders():
    ab = netcaps.pair_figures(NETLIST, [("OP", "ON")])
    ba = netcaps.pair_figures(NETLIST, [("ON", "OP")])
    assert ab["d_OP_ON_ff"] == pytest.approx(0.5)
    assert ba["d_ON_OP_ff"] == pytest.approx(-0.5)
    assert ba["c_ON_OP_ff"] == pytest.approx(ab["c_OP_ON_ff"])


def test_units():
    assert netcaps.farads("1.5f") == pytest.approx(1.5e-15)
    assert netcaps.farads("1.5fF") == pytest.approx(1.5e-15)
    assert netcaps.farads("2p") == pytest.approx(2e-12)
    assert netcaps.farads("c=3e-15") == pytest.approx(3e-15)


def test_missing_net_fails():
    with pytest.raises(netcaps.NetcapError):
        netcaps.pair_figures(NETLIST, [("OP", "QB")])


@pytest.mark.parametrize("line", ["Cw9 OP VSS 1.2x", "Cw9 OP VSS", "Cw9 OP VSS fF"])
def test_garbled_line_fails(line):
    with pytest.raises(netcaps.NetcapError):
        netcaps.pair_figures(NETLIST.replace(".ends", line + "\n.ends"), [("OP", "ON")])


def test_missing_file_fails(tmp_path):
    with pytest.raises(netcaps.NetcapError):
        netcaps.read(tmp_path / "none.spice", [("OP", "ON")])
    assert netcaps.main([str(tmp_path / "none.spice"), "OP:ON"]) != 0


def test_command_line(tmp_path, capsys):
    p = tmp_path / "c.spice"
    p.write_text(NETLIST)
    assert netcaps.main([str(p), "OP:ON"]) == 0
    assert "d_OP_ON_ff = 0.500" in capsys.readouterr().out
    assert netcaps.main([str(p), "OPON"]) != 0
