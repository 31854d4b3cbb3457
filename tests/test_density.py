"""Tests of measure/density.py on bitstreams with known answers."""
import numpy as np
import pytest

from measure import density as dm


def wave_file(tmp_path, bits, vdd=1.2, per=195.3e-9, pts=20, name="wave.dat"):
    """A wrdata-like file: CLKL square wave, DOUT changing on CLK rising (start of period),
    so that each falling CLKL edge (mid-period) sees that period's bit."""
    t = np.arange(len(bits) * pts + 1) * per / pts
    clk = np.where((t % per) < per / 2, vdd, 0.0)
    k = np.minimum((t // per).astype(int), len(bits) - 1)
    dout = np.asarray(bits)[k] * vdd
    p = tmp_path / name
    with open(p, "w") as fh:
        fh.write(" time v(clkl) time v(dout)\n")
        for a, b, c in zip(t, clk, dout):
            fh.write(f"{a:.6e} {b:.4f} {a:.6e} {c:.4f}\n")
    return p


def test_known_density_and_error():
    # 64 settling ones (ignored), then 256 bits with exactly 64 ones: density 0.25
    bits = [1] * 64 + ([1, 0, 0, 0] * 64) + [1] * 10
    assert dm.density(bits) == pytest.approx(0.25)
    assert dm.density_err(bits, 2e-6) == pytest.approx(0.0)
    # a factor of 2 in the input shows up as a 0.25 error, with its sign
    assert dm.density_err(bits, 4e-6) == pytest.approx(-0.25)
    assert dm.density_err(bits, 1e-6) == pytest.approx(+0.125)


def test_settle_window_is_skipped():
    bits = [0] * 64 + [1] * 256
    assert dm.density(bits) == 1.0
    bits = [1] * 64 + [0] * 256
    assert dm.density(bits) == 0.0


def test_swapped_polarity_moves_the_answer():
    bits = np.array([0] * 64 + ([1, 1, 1, 0] * 64))  # 0.75
    assert dm.density_err(bits, 6e-6) == pytest.approx(0.0)
    assert dm.density_err(1 - bits, 6e-6) == pytest.approx(-0.5)


def test_waveform_sampling_end_to_end(tmp_path, capsys):
    bits = [0, 1] * 32 + ([1, 1, 0, 0, 0, 0, 0, 0] * 32) + [0] * 4  # 0.25 after settling
    p = wave_file(tmp_path, bits)
    assert dm.main([str(p), "--iin", "2u"]) == 0
    out = capsys.readouterr().out
    assert "density = 0.250000" in out
    assert "density_err = 0.000000" in out


def test_waveform_inverted_dout_reads_inverted(tmp_path, capsys):
    bits = np.array([0] * 64 + ([1, 1, 1, 0] * 64) + [0] * 4)
    p = wave_file(tmp_path, 1 - bits)
    assert dm.main([str(p), "--iin", "6u"]) == 0
    assert "density_err = -0.500000" in capsys.readouterr().out


def test_truncated_input_fails(tmp_path):
    bits = [1, 0] * 100  # 200 clocks: short of 64 + 256
    p = wave_file(tmp_path, bits)
    assert dm.main([str(p), "--iin", "4u"]) != 0
    with pytest.raises(dm.DensityError):
        dm.density([1, 0] * 100)


def test_empty_missing_and_garbled_input_fail(tmp_path):
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    assert dm.main([str(empty), "--iin", "4u"]) != 0
    assert dm.main([str(tmp_path / "nope.dat"), "--iin", "4u"]) != 0
    bad = wave_file(tmp_path, [1, 0] * 200, name="bad.dat")
    lines = bad.read_text().splitlines()
    lines[100] = "1.0e-6 nan-ish garbage"
    bad.write_text("\n".join(lines))
    assert dm.main([str(bad), "--iin", "4u"]) != 0
    cut = wave_file(tmp_path, [1, 0] * 200, name="cut.dat")
    text = cut.read_text()
    cut.write_text(text[: len(text) // 2] + "1.0e-6 0.5")  # a torn last line
    assert dm.main([str(cut), "--iin", "4u"]) != 0


def test_non_binary_bits_fail():
    with pytest.raises(dm.DensityError):
        dm.density([0, 2] * 200)


def test_parse_si():
    assert dm.parse_si("2u") == pytest.approx(2e-6)
    assert dm.parse_si("4.5u") == pytest.approx(4.5e-6)
    assert dm.parse_si("6e-6") == pytest.approx(6e-6)
