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


FIGS = {"recovery_err": 0.0, "idd_run_ua": 183.5, "idd_over_ratio": 1.24, "idd_stop_ratio": 1.23,
        "n1_dev_v": 0.80, "n2_dev_v": 1.6, "vret_dev_mv": 49.0, "vcm_dev_mv": 3.0,
        "vbn_dev_mv": 2.0, "vbp_dev_mv": 4.0}


def run_folder(root, corner, log, post=None):
    d = root / "spec" / "overload" / corner
    d.mkdir(parents=True)
    (d / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (d / "run.log").write_text(log)
    if post is not None:
        (d / "post.log").write_text(post)
    return d


def test_table_reads_deck_and_post_figures_and_a_stop(tmp_path, capsys):
    deck = "\n".join(f"{k} = {v}" for k, v in FIGS.items() if k != "recovery_err")
    run_folder(tmp_path, "typical", deck + "\n", "bits_after = 300\nrecovery_err = 0.000000\n")
    run_folder(tmp_path, "slow", "doAnalyses: TRAN:  Timestep too small; time = 4.1e-05\n")
    out = tmp_path / "table.md"
    assert ov.main(["table", str(tmp_path), "--corners", "typical,slow", "--out", str(out)]) == 0
    text = out.read_text()
    assert "| typical | +0.0000 | 183.5 | 1.24 / 1.23 | 0.80 / 1.60 | 49 / 3 / 2 / 4 |" in text
    assert "| slow | stopped: doAnalyses: TRAN:  Timestep too small" in text


def test_table_refuses_a_missing_run_or_missing_figures(tmp_path):
    out = tmp_path / "table.md"
    # no run at all
    assert ov.main(["table", str(tmp_path), "--corners", "typical", "--out", str(out)]) == 2
    # a run with no stop message whose post script gave nothing (recovery_err missing)
    deck = "\n".join(f"{k} = {v}" for k, v in FIGS.items() if k != "recovery_err")
    run_folder(tmp_path, "typical", deck + "\n", "overload: 10 bits after the step\n")
    assert ov.main(["table", str(tmp_path), "--corners", "typical", "--out", str(out)]) == 2
    assert not out.exists()
