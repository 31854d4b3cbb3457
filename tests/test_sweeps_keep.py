"""Tests of measure/sweeps.py's old_section, which keeps a section of an earlier doc/sweeps.md
(`make edge-doc`): the right lines, the last section to the end, and a missing heading fails."""
import pytest

from measure import sweeps

EARLIER = """# Whole-modulator sweeps

## Clock edge time

edge table

## Photodiode capacitance

cpd line 1
cpd line 2


## Start-up time

startup table
"""


def test_middle_section_up_to_the_next_heading():
    assert sweeps.old_section(EARLIER, "## Photodiode capacitance") == \
        "## Photodiode capacitance\n\ncpd line 1\ncpd line 2"


def test_last_section_to_the_end():
    assert sweeps.old_section(EARLIER, "## Start-up time") == "## Start-up time\n\nstartup table"


def test_missing_heading_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.old_section(EARLIER, "## Cells simulated")


def test_heading_must_be_a_whole_line():
    with pytest.raises(sweeps.SweepError):
        sweeps.old_section(EARLIER, "## Photodiode")
