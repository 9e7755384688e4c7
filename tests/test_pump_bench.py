import importlib.util
import os

import numpy as np
import pytest

from holm import pump

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("pump_bench", os.path.join(ROOT, "benches", "pump.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

ICP = 580e-6


def test_gain_cycles_skip_the_start():
    aligned, skewed = bench.gain_cycles(bench.GAIN_SKEWS)
    assert list(np.flatnonzero(aligned)) == [2, 3, 17]
    assert list(np.flatnonzero(skewed)) == [5, 7, 9, 11, 13, 15]


def test_start_up_tail_does_not_reach_the_gain():
    # an ideal pump with 1.2 ps of offset, whose first two cycles carry the start-up
    skews = np.array(bench.GAIN_SKEWS, dtype=float) * 1e-12
    charges = ICP * (skews - 1.2e-12)
    charges[0] -= ICP * 200e-12
    charges[1] -= ICP * 3e-12
    aligned, skewed = bench.gain_cycles(skews)
    gains = pump.charge_gains(skews[skewed], charges[skewed], float(np.mean(charges[aligned])), ICP)
    assert gains == pytest.approx(np.ones(6), abs=1e-9)


def test_gain_cycles_need_aligned_cycles_after_the_skews():
    with pytest.raises(bench.BenchError):
        bench.gain_cycles(bench.GAIN_SKEWS[:-2])
    with pytest.raises(bench.BenchError):
        bench.gain_cycles([0, 0, 100, 100, 0, 0])
