"""Tests of measure/sweeps.py's netlist column: which cells a run simulated extracted, read from
the comment lines that signoff heads each extracted netlist with."""
from measure import sweeps


def cells(*names):
    return "".join(f"* {n}, extracted by Magic\n.subckt {n} a b\n.ends\n" for n in names)


def test_coa_alone_keeps_its_label():
    text = cells("coa") + ".subckt dac a b\n.ends\n"
    assert sweeps.extracted_cells(text) == ["coa"]
    assert sweeps.netlist_label(text) == "COA extracted"


def test_three_drawn_blocks_in_either_order():
    for order in (("comparator", "coa", "dac"), ("dac", "comparator", "coa")):
        text = cells(*order)
        assert sweeps.extracted_cells(text) == ["coa", "dac", "comparator"]
        assert sweeps.netlist_label(text) == "COA, DAC, comparator extracted"


def test_no_extracted_header_is_schematic():
    assert sweeps.extracted_cells(".subckt coa a b\n.ends\n") == []
    assert sweeps.netlist_label(".subckt coa a b\n* coa extracted by hand\n") == "schematic"
    assert sweeps.netlist_label("") == "schematic"


def test_extracted_cells_leave_the_circuit_comparison(tmp_path):
    (tmp_path / "cells.spice").write_text(cells("coa", "dac") + ".subckt bias vdd\nR1 vdd 0 1k\n.ends\n")
    (tmp_path / "run.sp").write_text("* deck\n.ic v(n1)=1.8\n")
    blocks = sweeps.run_circuit(tmp_path)
    assert "coa" not in blocks and "dac" not in blocks
    assert "bias" in blocks
