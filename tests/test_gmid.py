"""Tests of measure/gmid.py on a synthetic square-law table with known answers."""
import csv

import numpy as np
import pytest

from measure.gmid import COLUMNS, Table, TableError

K = 100e-6   # A/V^2 per um of width
VT = 0.5
LAMBDA = 0.1
KT = 1.380649e-23 * 300.0
GAMMA = 2.0 / 3.0
KF = 1e-9     # flicker: sfl = KF gm^2 / L per um of width (A^2/Hz at 1 Hz)


def square_law_rows():
    rows = []
    for l in (1.0, 4.0):
        for vsb in (0.0, 1.0):
            vt = VT + 0.2 * vsb  # a crude body effect: 0.2 V per volt
            for vds in (0.4, 1.2):
                for vgs in np.arange(vt + 0.02, vt + 1.5, 0.01):
                    vov = vgs - vt
                    idw = K / 2 * vov ** 2 * (1 + LAMBDA * vds) / l
                    gm_id = 2 / vov
                    gds = idw * LAMBDA / (1 + LAMBDA * vds)
                    gm = gm_id * idw
                    sid = 4 * KT * GAMMA * gm
                    sfl = KF * gm ** 2 / l
                    rows.append([l, vsb, vds, round(vgs, 4), idw, gm_id, gm / gds,
                                 1e9 / l, vt, vov, sid, sfl])
    return rows


def write(path, rows, header=COLUMNS):
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(header)
        w.writerows(rows)
    return path


@pytest.fixture
def table(tmp_path):
    return Table.from_csv(write(tmp_path / "sq.csv", square_law_rows()))


def test_known_point(table):
    p = table.at(l=1.0, gm_id=10.0, vds=0.4)
    # vov = 0.2: id_w = 50e-6 * 0.04 * 1.04 = 2.08e-6
    assert p["id_w"] == pytest.approx(2.08e-6, rel=0.02)
    assert p["vgs"] == pytest.approx(0.7, abs=0.005)
    assert p["vdsat"] == pytest.approx(0.2, abs=0.005)
    # length scales current density by 1/L: a factor 4 must show
    assert table.at(l=4.0, gm_id=10.0, vds=0.4)["id_w"] == pytest.approx(0.52e-6, rel=0.02)


def test_width_for_current(table):
    w = table.width(l=1.0, gm_id=10.0, i=4.16e-6, vds=0.4)
    assert w == pytest.approx(2.0, rel=0.02)


def test_vds_and_vsb_interpolation(table):
    lo = table.at(l=1.0, gm_id=10.0, vds=0.4)["id_w"]
    hi = table.at(l=1.0, gm_id=10.0, vds=1.2)["id_w"]
    mid = table.at(l=1.0, gm_id=10.0, vds=0.8)["id_w"]
    assert mid == pytest.approx((lo + hi) / 2, rel=1e-6)
    # body effect raises VGS at the same gm/ID, by 0.1 V at vsb = 0.5
    v0 = table.at(l=1.0, gm_id=10.0, vds=0.4, vsb=0.0)["vgs"]
    v5 = table.at(l=1.0, gm_id=10.0, vds=0.4, vsb=0.5)["vgs"]
    assert v5 - v0 == pytest.approx(0.1, abs=0.005)


def test_inverse_lookup_by_density(table):
    g = table.gm_id_at(l=1.0, id_w=2.08e-6, vds=0.4)
    assert g == pytest.approx(10.0, rel=0.02)
    # twice the density is a different gm/ID (square law: 1/sqrt(2))
    assert table.gm_id_at(l=1.0, id_w=4.16e-6, vds=0.4) == pytest.approx(10 / 2 ** 0.5, rel=0.02)


def test_outside_range_and_untabulated_length_fail(table):
    with pytest.raises(TableError):
        table.at(l=2.0, gm_id=10.0, vds=0.4)
    with pytest.raises(TableError):
        table.at(l=1.0, gm_id=10.0, vds=3.0)
    with pytest.raises(TableError):
        table.at(l=1.0, gm_id=500.0, vds=0.4)
    with pytest.raises(TableError):
        table.width(l=1.0, gm_id=10.0, i=-1e-6, vds=0.4)


def test_missing_garbled_truncated_tables_fail(tmp_path):
    with pytest.raises(TableError):
        Table.from_csv(tmp_path / "none.csv")
    rows = square_law_rows()
    with pytest.raises(TableError):
        Table.from_csv(write(tmp_path / "hdr.csv", rows, header=COLUMNS[::-1]))
    bad = [list(r) for r in rows]
    bad[10][4] = "garbage"
    with pytest.raises(TableError):
        Table.from_csv(write(tmp_path / "bad.csv", bad))
    p = write(tmp_path / "cut.csv", rows)
    text = p.read_text()
    p.write_text(text[: len(text) // 2].rsplit(",", 3)[0])  # torn in mid-row
    with pytest.raises(TableError):
        Table.from_csv(p)
    empty = write(tmp_path / "empty.csv", [])
    with pytest.raises(TableError):
        Table.from_csv(empty)


def test_at_vgs_known_answer(table):
    # vov = 0.2 V: gm/ID = 10, id_w = 2.08e-6 (as in test_known_point); vov = 0.4 V: 5, 4x
    p = table.at_vgs(l=1.0, vgs=0.7, vds=0.4)
    assert p["gm_id"] == pytest.approx(10.0, rel=0.02)
    assert p["id_w"] == pytest.approx(2.08e-6, rel=0.03)
    q = table.at_vgs(l=1.0, vgs=0.9, vds=0.4)
    assert q["gm_id"] == pytest.approx(5.0, rel=0.02)
    assert q["id_w"] == pytest.approx(4 * 2.08e-6, rel=0.03)
    # body effect of the synthetic table: VT rises 0.2 V at VSB = 1 V, so 0.9 V there is vov 0.2
    assert table.at_vgs(l=1.0, vgs=0.9, vds=0.4, vsb=1.0)["gm_id"] == pytest.approx(10.0, rel=0.02)


def test_cgg_per_um_known_answer(table):
    from measure.gmid import cgg_per_um
    p = table.at(l=1.0, gm_id=10.0, vds=0.4)
    # gm per um 2.08e-5 S, fT 1 GHz: Cgg = gm / (2 pi fT) = 3.31 fF per um
    assert cgg_per_um(p) == pytest.approx(2.08e-5 / (2 * 3.141592653589793 * 1e9), rel=0.03)


def test_noise_columns_known_answer(table):
    p = table.at(l=1.0, gm_id=10.0, vds=0.4)
    gm_w = 10.0 * 2.08e-6
    # white: 4 kT gamma gm; a gamma off by 2 (or an sid read from the flicker column) fails
    assert p["sid_w"] / (4 * KT * gm_w) == pytest.approx(GAMMA, rel=0.03)
    # flicker falls as 1/L at the same gm per um: L = 4 gives a quarter of the density
    q = table.at(l=4.0, gm_id=10.0, vds=0.4)
    gm_w4 = 10.0 * 0.52e-6
    assert q["sfl_w"] == pytest.approx(KF * gm_w4 ** 2 / 4.0, rel=0.03)
    assert p["sfl_w"] == pytest.approx(KF * gm_w ** 2, rel=0.03)
