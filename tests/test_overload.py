"""Tests of measure/overload.py: the density window after a step."""
import numpy as np
import pytest

from measure import overload as ov
from measure.density import DensityError
from tests.test_density import wave_file

T = 195.3125e-9


def test_window_starts_after_the_step_and_skips():
    # 100 ones (overload), then 64 zeros (skipped) and 128 bits of density 0.25
    bits = [1] * 100 + [0] * 64 + [1, 0, 0, 0] * 32 + [1] * 20
    times = (np.arange(len(bits)) + 1.0) * T
    t_step = 100.5 * T          # the first sample past it is bit 100
    d, n = ov.window_density(times, bits, t_step, 64, 128)
    assert d == pytest.approx(0.25)
    assert n == len(bits) - 100
    # a window that started at the step would read the zeros: a wrong answer, not the same
    d0, _ = ov.window_density(times, bits, t_step, 0, 128)
    assert d0 == pytest.approx(32 / 128 * 0.5)


def test_too_few_bits_after_the_step_fail():
    bits = [1] * 100
    times = (np.arange(100) + 1.0) * T
    with pytest.raises(DensityError):
        ov.window_density(times, bits, 50 * T, 64, 128)


def test_command_line_on_a_wave_file(tmp_path, capsys):
    bits = [1] * 40 + [0] * 64 + [1, 1, 0, 0] * 40
    p = wave_file(tmp_path, bits)
    rc = ov.main([str(p), "--t-step", f"{40 * T:.6e}", "--iin", "4u", "--count", "128"])
    out = capsys.readouterr().out
    assert rc == 0
    vals = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(vals["recovery_density"]) == pytest.approx(0.5)
    assert float(vals["recovery_err"]) == pytest.approx(0.0)
    # a factor of 2 in the input shows as -0.5
    ov.main([str(p), "--t-step", f"{40 * T:.6e}", "--iin", "8u", "--count", "128"])
    vals = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(vals["recovery_err"]) == pytest.approx(-0.5)


def test_missing_and_garbled_input_fail(tmp_path):
    assert ov.main([str(tmp_path / "none.dat"), "--t-step", "1u", "--iin", "4u"]) == 2
    p = tmp_path / "bad.dat"
    p.write_text("t clk t dout\n1e-9 0 1e-9 x\n")
    assert ov.main([str(p), "--t-step", "1u", "--iin", "4u"]) == 2
