"""Tests of measure/crossings.py: reading a run's figures, picking the least headroom in either
order, marking misses (the COA's gain and UGF bind at slow only), stopped and missing runs."""
import pytest

from measure import crossings as cx

LOG = """Doing analysis at TEMP = 70.000000 and TNOM = 27.000000
dc_gain_db          =  8.664307e+01
ugf_hz              =  1.496629e+07
dc_gain_db = 86.6431
ugf_mhz = 14.9663
"""


def test_read_figures():
    f = cx.read_figures(LOG)
    assert f["dc_gain_db"] == pytest.approx(86.6431)
    assert f["ugf_mhz"] == pytest.approx(14.9663)
    assert f["ugf_hz"] == pytest.approx(1.496629e7)
    assert "TEMP" not in f  # "TEMP = 70.0 and TNOM ..." is not a figure line of its own
    assert cx.read_figures("density_err = -3.9e-3\n")["density_err"] == pytest.approx(-0.0039)


@pytest.mark.parametrize("order", [1, -1])
def test_least_in_both_orders(order):
    items = [("hr_y_up", 0.383), ("hr_zn", -0.02), ("hr_x_up", 0.369), ("m13_sat", -0.5)]
    text = "".join(f"{k} = {v}\n" for k, v in items[::order])
    f = cx.read_figures(text)
    assert cx.least(f, "hr_*") == ("hr_zn", -0.02)
    assert cx.least(f, "*_sat") == ("m13_sat", -0.5)
    assert cx.least(f, "*_none") is None


def row(bench, figure):
    return next(r for r in cx.ROWS if r[0] == bench and r[1] == figure)


def test_gain_binds_at_slow_only():
    b, fig, unit, lim, kind, test = row("coa_ac", "ugf_mhz")
    f = cx.read_figures(LOG)
    s, what, _ = cx.cell(f, LOG, fig, kind, test, "fast_hot_low")
    assert what == "not binding" and s == "15.0 (b)"
    s, what, _ = cx.cell(f, LOG, fig, kind, test, "slow")
    assert what == "MISS" and "MISS" in s
    s, what, _ = cx.cell({"ugf_mhz": 15.2}, "", fig, kind, test, "slow")
    assert what is None and s == "15.2"


def test_within_catches_either_sign():
    b, fig, unit, lim, kind, test = row("modulator", "density_err")
    for v, miss in [(0.019, False), (-0.019, False), (0.021, True), (-0.021, True)]:
        s, what, _ = cx.cell({"density_err": v}, "", fig, kind, test, "slow")
        assert (what == "MISS") == miss
    b, fig, unit, lim, kind, test = row("psr", "psr_ua_v")
    assert cx.cell({"psr_ua_v": 0.2}, "", fig, kind, test, "ss_rc_bcs")[1] == "MISS"
    # a lone maximum is not met by a negative value
    assert cx.cell({"psr_ua_v": -0.05}, "", fig, kind, test, "ss_rc_bcs")[1] == "MISS"
    assert cx.cell({"psr_ua_v": 0.05}, "", fig, kind, test, "ss_rc_bcs")[1] is None


def test_stopped_run_names_its_reason():
    text = "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05\nrun simulation(s) aborted\n"
    b, fig, unit, lim, kind, test = row("modulator", "density_err")
    s, what, reason = cx.cell(cx.read_figures(text), text, fig, kind, test, "slow")
    assert what == "stopped" and s == "stopped" and "Timestep too small" in reason
    s, what, reason = cx.cell({}, "", fig, kind, test, "slow")
    assert what == "stopped" and "no figure printed" in reason


def test_missing_runs_fail(tmp_path):
    with pytest.raises(cx.CrossingsError):
        cx.build(tmp_path)
    for corner, _ in cx.CROSSINGS:
        (tmp_path / "coa_ac" / "spec" / "coa_ac" / corner).mkdir(parents=True)
    with pytest.raises(cx.CrossingsError):
        cx.build(tmp_path)  # folders without run.log
    assert cx.main([str(tmp_path)]) == 1


def test_error_voids_a_printed_figure():
    text = ("settle_us = 1.2e+01\nvret_ripple_mv = 27.7\n"
            "Error: no such device or model name n.xb.xrv2.nr1\n")
    b, fig, unit, lim, kind, test = row("bias_startup", "settle_us")
    s, what, reason = cx.cell(cx.read_figures(text), text, fig, kind, test, "slow")
    assert what == "stopped" and "no such device" in reason and "12" in s
    text = text.replace("1.2e+01", "1.7e+01")
    s, what, reason = cx.cell(cx.read_figures(text), text, fig, kind, test, "slow")
    assert what == "stopped" and "17" in s and "outside the aim" in s


def test_reason_prefers_the_benchs_own_words():
    text = ("Warning: singular matrix:  check node xlf.n3\nWarning: source stepping failed\n"
            "noise: N1 is more than 0.1 V from VCM: no figure\n")
    assert "no figure" in cx.stop_reason(text)


def test_singular_matrix_warning_is_no_reason():
    # a run cut short after a DC point that ngspice found past a warning: the warning is not
    # its reason
    text = "Warning: singular matrix:  check node n.x#NOI\nNote: Dynamic gmin stepping completed\n"
    assert cx.stop_reason(text) == "no figure printed"
    assert "singular matrix" in cx.stop_reason("doAnalyses: singular matrix:  check node x1\n")


def command_run(root, bench, corner, log):
    """A command bench's run folder with its command.log, and what read_run makes of it."""
    d = root / bench / "spec" / bench / corner
    d.mkdir(parents=True)
    (d / "command.log").write_text(log)
    return (d, *cx.read_run(root, bench, corner))


def test_command_bench_log_is_read_and_two_logs_fail(tmp_path):
    d, fig, text = command_run(tmp_path, "coa_loop_load", "slow", "pm_m8u_deg = 61.2\npm_load_deg = 54.9\n")
    assert fig["pm_load_deg"] == pytest.approx(54.9)
    b, f, unit, lim, kind, test = row("coa_loop_load", "pm_load_deg")
    assert cx.cell(fig, text, f, kind, test, "slow")[1] == "MISS"
    assert cx.cell({"pm_load_deg": 55.1}, "", f, kind, test, "slow")[1] is None
    (d / "run.log").write_text("pm_load_deg = 60\n")
    with pytest.raises(cx.CrossingsError):
        cx.read_run(tmp_path, "coa_loop_load", "slow")


def test_model_sndr_row_at_70_db(tmp_path):
    _, fig, text = command_run(tmp_path, "model_sndr", "ff_rc_wcs", "isi_fc = -1.2345\ntone_dbfs = -6.021\nsndr_db = 69.950\n")
    assert fig["sndr_db"] == pytest.approx(69.95)
    b, f, unit, lim, kind, test = row("model_sndr", "sndr_db")
    assert cx.cell(fig, text, f, kind, test, "ff_rc_wcs")[1] == "MISS"
    assert cx.cell({"sndr_db": 72.8}, "", f, kind, test, "ff_rc_wcs") == ("72.8", None, None)
    # a run that printed no SNDR (the model stopped) is a stop, not a pass
    assert cx.cell({"isi_fc": -1.2}, "model_sndr: ngspice stopped\n", f, kind, test, "slow")[1] == "stopped"
