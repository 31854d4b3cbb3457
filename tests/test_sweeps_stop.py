"""Tests of measure/sweeps.py's stop finder on short ngspice logs in tests/cases/ (sweep_log_*):
a singular-matrix warning on the way to a DC point is no stop; a timestep stop and a fatal
singular matrix are."""
import pathlib

from measure import sweeps

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def log(name):
    return (CASES / f"sweep_log_{name}.log").read_text()


def test_warning_then_run_is_no_stop():
    assert sweeps.find_stop(log("warning")) is None


def test_timestep_stop_is_named_after_an_earlier_warning():
    stop = sweeps.find_stop(log("stop"))
    assert stop is not None and stop.startswith("doAnalyses: TRAN:  Timestep too small")
    assert "3.14476e-05" in stop


def test_fatal_singular_matrix_is_a_stop():
    stop = sweeps.find_stop(log("singular"))
    assert stop is not None and "singular matrix" in stop and "xmod.x1" in stop


def test_empty_log_is_no_stop():
    # a log with neither a stop nor figures is refused by read_run, not here
    assert sweeps.find_stop("") is None
