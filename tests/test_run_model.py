"""Tests of model/run_model.py: the two simulators give the same bits, and a bad choice fails.

The benches run the model in Verilator; Icarus is the other simulator it names. A short
DC record (1,024 bits at 3 uA, the model's default figures) must be the same in both, bit
for bit, and its ones-density near 3/8 (a swapped DAC polarity or a stuck loop is far off).
A missing simulator fails the test (.ci/run installs both).
"""
import numpy as np
import pytest

from model import run_model


def test_verilator_and_icarus_give_the_same_bits(tmp_path):
    got = {}
    for sim in ("verilator", "icarus"):
        bits, _ = run_model.run(tmp_path / sim, {}, 3e-6, nsettle=64, nbits=1024, seed=1, sim=sim)
        got[sim] = bits
    assert got["verilator"].size == 1024
    assert np.array_equal(got["verilator"], got["icarus"])
    assert abs(got["verilator"].mean() - 0.375) < 0.01


def test_an_unknown_simulator_fails(tmp_path):
    with pytest.raises(run_model.ModelError):
        run_model.run(tmp_path, {}, 3e-6, nsettle=64, nbits=1024, sim="nosim")
