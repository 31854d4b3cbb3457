"""Tests of the model's noise fit (model/blocks.py): the least-squares shape, the in-band rms,
and the scale that makes the model's spectrum carry the .noise run's total (review R-17).

Known answers: spectra written here from W, F and alpha, and the spectrum of model_sndr's
.noise run at fast (tests/cases/noise_spectrum_fast.dat, extracted COA, its run's total
0.258587 nA), whose unscaled fit integrated to 0.2468 nA. Each tolerance is far inside the
41% (rms) that a factor of 2 in noise power would make. A garbled or missing input must fail.
"""
import math
import pathlib

import numpy as np
import pytest

from model import blocks as mb

CASES = pathlib.Path(__file__).resolve().parent / "cases"
F = np.logspace(2, np.log10(20e3), 116)


def spectrum(w, fl, al, f=F):
    return np.sqrt(w ** 2 + fl ** 2 * (1e3 / f) ** al)


def test_shape_fit_known_answer():
    # white 0.7 pA/rtHz, flicker 2 pA/rtHz at 1 kHz with slope 1.13 (as steep as the
    # spectra that .noise gives): all three come back
    w, fl, al, err = mb.fit_shape(F, spectrum(0.7e-12, 2e-12, 1.13))
    assert w == pytest.approx(0.7e-12, rel=1e-3)
    assert fl == pytest.approx(2e-12, rel=1e-3)
    assert al == pytest.approx(1.13, abs=1e-9)
    assert err < 0.01
    # corner: 2^2 (1000/fc)^1.13 = 0.7^2 -> fc = 1000 * (4 / 0.49)^(1 / 1.13) = 6415 Hz
    assert mb.corner(w, fl, al) == pytest.approx(6415, rel=2e-3)


def test_band_rms_by_hand():
    # slope 1: W^2 (f2 - f1) + F^2 * 1000 * ln(200) = 0.49e-24 * 19900 + 4e-24 * 1000 * 5.2983
    #        = 9.751e-21 + 2.1193e-20 = 3.0944e-20 A^2: 0.17591 nA (2x the power is 41% off)
    assert mb.band_rms(0.7e-12, 2e-12, 1.0) == pytest.approx(0.17591e-9, rel=1e-3)
    # slope 2: F^2 * 1e6 * (1/100 - 1/20000) = 4e-24 * 1e6 * 0.00995 = 3.98e-20, plus white
    assert mb.band_rms(0.7e-12, 2e-12, 2.0) == pytest.approx(np.sqrt(9.751e-21 + 3.98e-20), rel=1e-3)
    # no flicker: the white level alone
    assert mb.band_rms(1e-12, 0.0, 1.0) == pytest.approx(1e-12 * np.sqrt(19900), rel=1e-9)


def test_spectrum_rms_by_hand():
    # white 1 pA/rtHz from 100 Hz to 19952.6 Hz (the last point of dec 50): sqrt(19852.6) pA
    assert mb.spectrum_rms(F, np.full(F.size, 1e-12)) == pytest.approx(1e-12 * math.sqrt(F[-1] - 100), rel=1e-9)


def test_shape_fit_white_only_and_flicker_only():
    w, fl, _, _ = mb.fit_shape(F, np.full(F.size, 1e-12))
    assert w == pytest.approx(1e-12, rel=1e-6) and fl == pytest.approx(0, abs=1e-16)
    w, fl, al, _ = mb.fit_shape(F, 3e-12 * (1e3 / F) ** 0.6)
    assert w == 0.0 and fl == pytest.approx(3e-12, rel=1e-6) and al == pytest.approx(1.2)
    assert mb.corner(w, fl, al) is None


def test_fit_carries_the_measured_total():
    # a spectrum of the family with a total 4.5% above its own integral (as .noise gives):
    # the result's in-band rms is the total, its white and flicker levels both 1.045 x
    s = spectrum(1.0e-12, 2.5e-12, 1.14)
    total = 1.045 * mb.band_rms(1.0e-12, 2.5e-12, 1.14)
    n = mb.fit_noise(F, s, total)
    assert n["rms"] == pytest.approx(total, rel=1e-9)
    assert n["scale"] == pytest.approx(1.045, rel=2e-3)
    assert n["white"] == pytest.approx(1.045e-12, rel=2e-3)
    assert n["flicker"] == pytest.approx(1.045 * 2.5e-12, rel=2e-3)
    assert n["alpha"] == pytest.approx(1.14, abs=1e-9)
    assert n["err_db"] == pytest.approx(10 * math.log10(1.045 ** 2), abs=0.01)


def test_fit_is_never_below_the_total_when_the_shape_misses():
    # a spectrum outside the family (a bump of +3 dB from 5 to 10 kHz): the least-squares shape
    # integrates low, the result carries the total all the same
    s = spectrum(1.0e-12, 2.5e-12, 1.14) * np.where((F > 5e3) & (F < 10e3), math.sqrt(2), 1.0)
    total = mb.spectrum_rms(F, s)
    n = mb.fit_noise(F, s, total)
    assert n["shape_rms"] < total
    assert n["rms"] >= total * (1 - 1e-12)


def test_fast_corner_spectrum_known_answer():
    # review R-17: model_sndr's .noise run at fast, total 0.258587 nA; the shape alone gave
    # 0.2468 nA (0.54 dB off at its worst point); the result must carry 0.258587 nA
    f, s = mb.read_spectrum(CASES / "noise_spectrum_fast.dat")
    n = mb.fit_noise(f, s, 0.258587e-9)
    assert n["shape_rms"] == pytest.approx(0.2468e-9, rel=2e-3)
    assert n["rms"] == pytest.approx(0.258587e-9, rel=1e-6)
    assert n["alpha"] == pytest.approx(1.13, abs=1e-9)
    assert n["white"] == pytest.approx(1.0571e-12 * n["scale"], rel=1e-3)
    assert n["scale"] == pytest.approx(0.258587 / 0.2468, rel=2e-3)


@pytest.mark.parametrize("total", [float("nan"), -0.25e-9, 0.0, "0.25n", None])
def test_bad_total_fails(total):
    with pytest.raises(mb.BlockError):
        mb.fit_noise(F, spectrum(1e-12, 2.5e-12, 1.14), total)


@pytest.mark.parametrize("factor", [2.0, 0.5, 1e9])
def test_total_that_does_not_belong_to_the_spectrum_fails(factor):
    # twice or half the power, or a total in nA read as A: refused, not scaled into the model
    s = spectrum(1e-12, 2.5e-12, 1.14)
    with pytest.raises(mb.BlockError):
        mb.fit_noise(F, s, math.sqrt(factor) * mb.spectrum_rms(F, s))


@pytest.mark.parametrize("bad", ["nan", "zero", "short"])
def test_bad_spectrum_fails(bad):
    f = np.logspace(2, np.log10(20e3), 50)
    s = 1e-12 * np.sqrt(1 + 1e4 / f)
    if bad == "nan":
        s[10] = np.nan
    elif bad == "zero":
        s[3] = 0.0
    else:
        f, s = f[:3], s[:3]
    with pytest.raises(mb.BlockError):
        mb.fit_noise(f, s, 0.2e-9)


def test_spectrum_file_garbled_or_missing_fails(tmp_path):
    p = tmp_path / "noise_spectrum.dat"
    p.write_text(" frequency inoise_spectrum\n100 1e-12\n")
    with pytest.raises(mb.BlockError):
        mb.read_spectrum(p)
    p.write_text("\n".join(f"{x:.6e}" for x in F) + "\n")   # one column only
    with pytest.raises(mb.BlockError):
        mb.read_spectrum(p)
    with pytest.raises(mb.BlockError):
        mb.read_spectrum(tmp_path / "none.dat")
