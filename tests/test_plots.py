"""Tests of measure/plots.py's figures (the UGF and phase in the COA plot's legend, the rms in
the noise plot's) on curves with known answers, and its refusal of missing or garbled data."""
import numpy as np
import pytest

from measure import plots as pl


def write(path, names, cols):
    lines = [" ".join(["frequency"] + names)]
    for row in zip(*cols):
        lines.append(" ".join(f"{x:.12e}" for x in row))
    path.write_text("\n".join(lines) + "\n")


def one_pole(a0=1000.0, fp=10e3):
    f = np.logspace(0, 9, 361)
    h = a0 / (1 + 1j * f / fp)
    return f, 20 * np.log10(abs(h)), np.degrees(np.angle(h))


def test_ugf_of_one_pole(tmp_path):
    # |H| = 1 at f = fp * sqrt(a0^2 - 1) = 9.99995 MHz, phase -90 deg there
    f, g, ph = one_pole()
    write(tmp_path / "coa_ac.dat", ["aidb", "aiph"], [f, g, ph])
    ff, v = pl.read_wrdata(tmp_path / "coa_ac.dat", ["aidb", "aiph"])
    ugf = pl.unity_crossing(ff, v["aidb"])
    assert ugf == pytest.approx(10e3 * np.sqrt(1000.0 ** 2 - 1), rel=2e-3)
    assert pl.value_at(ff, v["aiph"], ugf) == pytest.approx(-90.0, abs=0.2)
    assert pl.value_at(ff, v["aidb"], 10.0) == pytest.approx(60.0, abs=0.01)


def test_ugf_scales_with_gain():
    # a factor of 2 in gain is a factor of 2 in UGF: caught
    f, g1, _ = one_pole(a0=1000.0)
    _, g2, _ = one_pole(a0=2000.0)
    assert pl.unity_crossing(f, g2) / pl.unity_crossing(f, g1) == pytest.approx(2.0, rel=3e-3)


def test_gain_that_never_crosses_fails():
    f = np.logspace(0, 9, 50)
    with pytest.raises(pl.PlotDataError):
        pl.unity_crossing(f, np.full(f.size, 10.0))


def test_rms_of_white_and_flicker():
    f = np.logspace(2, np.log10(20e3), 2001)
    white = np.full(f.size, 1e-12)
    assert pl.integrated_rms(f, white) == pytest.approx(1e-12 * np.sqrt(19900.0), rel=1e-6)
    # 1/f power: S = k/f -> rms^2 = k ln(200); density sqrt(k/f), k = 1e-20 A^2
    flick = np.sqrt(1e-20 / f)
    assert pl.integrated_rms(f, flick) == pytest.approx(np.sqrt(1e-20 * np.log(200.0)), rel=1e-4)
    # twice the density is twice the rms
    assert pl.integrated_rms(f, 2 * white) == pytest.approx(2 * pl.integrated_rms(f, white))


def test_rms_needs_the_whole_band():
    f = np.logspace(3, np.log10(20e3), 100)
    with pytest.raises(pl.PlotDataError):
        pl.integrated_rms(f, np.full(f.size, 1e-12))
    # 50 points a decade from 100 Hz ends at 19.95 kHz (ngspice's `dec 50 100 20k`): accepted,
    # summed over the points there are; ending two steps short is refused
    f = 100 * 10 ** (np.arange(0, 116) / 50)
    assert f[-1] == pytest.approx(19952.6, rel=1e-5)
    assert pl.integrated_rms(f, np.full(f.size, 1e-12)) == pytest.approx(1e-12 * np.sqrt(f[-1] - 100), rel=1e-9)
    with pytest.raises(pl.PlotDataError):
        pl.integrated_rms(f[:-2], np.full(f.size - 2, 1e-12))


def test_missing_garbled_and_short(tmp_path):
    with pytest.raises(pl.PlotDataError):
        pl.read_wrdata(tmp_path / "none.dat", ["inoise_spectrum"])
    f = np.logspace(2, 4, 30)
    d = np.full(f.size, 1e-12)
    write(tmp_path / "ok.dat", ["inoise_spectrum"], [f, d])
    text = (tmp_path / "ok.dat").read_text().splitlines()
    (tmp_path / "garbled.dat").write_text("\n".join(text[:5] + ["1e3 abc"] + text[6:]) + "\n")
    with pytest.raises(pl.PlotDataError):
        pl.read_wrdata(tmp_path / "garbled.dat", ["inoise_spectrum"])
    (tmp_path / "short.dat").write_text("\n".join(text[:4]) + "\n")
    with pytest.raises(pl.PlotDataError):
        pl.read_wrdata(tmp_path / "short.dat", ["inoise_spectrum"])
    # the wrong vectors (a gain file read as noise) fail on the header
    write(tmp_path / "gain.dat", ["aidb", "aiph"], [f, d, d])
    with pytest.raises(pl.PlotDataError):
        pl.read_wrdata(tmp_path / "gain.dat", ["inoise_spectrum"])
    # truncated last line
    (tmp_path / "cut.dat").write_text("\n".join(text[:-1] + [text[-1].split()[0]]) + "\n")
    with pytest.raises(pl.PlotDataError):
        pl.read_wrdata(tmp_path / "cut.dat", ["inoise_spectrum"])


def test_bench_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("op: vcm = 1.6\nin_rms_na = 0.2\nin_rms_na = 0.227662\nin_density_100hz_pa = 8.5e-12\n")
    assert pl.bench_figure(log, "in_rms_na") == pytest.approx(0.227662)
    with pytest.raises(pl.PlotDataError):
        pl.bench_figure(log, "ugf_mhz")
    with pytest.raises(pl.PlotDataError):
        pl.bench_figure(tmp_path / "none.log", "in_rms_na")
