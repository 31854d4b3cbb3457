"""Tests of the model's judgement of an ngspice log (model/blocks.py, log_problem): which lines
void a run's figures. Logs written here in ngspice's own words (the DC ladder's notes as the
DAC's deck printed them with the planted short IDAC1 source, 2026-12-25).
"""
from model import blocks as mb

FIGURES = "idac1_ua = 8.0011422631e+00\nisi_fc = -1.8e-01\n"
LADDER_OK = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
             "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
             "Note: Starting source stepping\nNote: Source stepping completed\n")
GMIN_OK = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def test_clean_log_and_completed_ladders_pass():
    assert mb.log_problem(FIGURES) is None
    assert mb.log_problem(FIGURES + GMIN_OK) is None
    # two ladders that fell through the gmin rungs and ended in source stepping
    assert mb.log_problem(FIGURES + LADDER_OK + GMIN_OK + LADDER_OK) is None


def test_failed_ladder_voids_the_run():
    bad = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
           "Warning: source stepping failed\n")
    assert "source stepping failed" in mb.log_problem(FIGURES + bad)
    # the fallback ngspice takes then: its point is where a ramp ended, settled or not
    assert "Transient op started" in mb.log_problem(
        FIGURES + "Note: Transient op started\n")


def test_ladder_without_its_end_voids_the_run():
    # a second ladder fell through true gmin stepping and no completed source stepping follows
    half = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
    p = mb.log_problem(FIGURES + LADDER_OK + half)
    assert p is not None and "2 DC ladders" in p and "1 ended" in p


def test_other_failures_still_void_the_run():
    for line in ("Error: measure  qp1  (INTEG) : out of interval",
                 "meas tran tr1 failed!",
                 "doAnalyses: TRAN:  Timestep too small; time = 4.1e-05",
                 "Error: no such vector v(x1)",
                 "run simulation(s) aborted",
                 "Warning: Dynamic gmin stepping failed, going on"):
        assert mb.log_problem(FIGURES + LADDER_OK + line + "\n") == line.strip(), line
