import importlib.util
import os

import numpy as np
import pytest

from holm import model, operating, pump

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("pump_bench", os.path.join(ROOT, "benches", "pump.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

ICP = 580e-6
HELD = {"vmid": 0.85, "vcal_lo": 0.60, "vcal_hi": 1.10}


def hold_table(frequency, level, step=10e-12):
    """A whole-loop run's table: the tank at FREQUENCY, vtune at LEVEL, the other columns idle."""
    time = np.arange(0, bench.loop.TUNE_RUN + step / 2, step)
    values = np.zeros((time.size, 8))
    values[:, bench.loop.TANK] = 0.6 * np.sin(2 * np.pi * frequency * time + 0.3)
    values[:, bench.loop.VTUNE] = level
    return time, values


# GAIN TRIM
def test_held_frequency_reads_the_tank():
    assert bench.held_frequency(*hold_table(1.95e9, 0.6), 0.6) == pytest.approx(1.95e9, rel=1e-4)


def test_held_frequency_fails_off_the_level():
    with pytest.raises(bench.BenchError):
        bench.held_frequency(*hold_table(1.95e9, 0.62), 0.6)


def test_trim_found_for_a_low_gain():
    # Kvco three trim steps under the reference, centred on the target: trim 18
    kvco = model.KVCO_REFERENCE / model.TRIM_STEP ** 3
    tables = [hold_table(2e9 - 0.25 * kvco, 0.60), hold_table(2e9 + 0.25 * kvco, 1.10)]
    found, trim = bench.lock_trim(tables, HELD)
    assert found == pytest.approx(kvco, rel=2e-3)
    assert trim == model.TRIM_NOMINAL + 3
    # half as much gain again: 14.5 steps lower, trim 4
    tables = [hold_table(2e9 - 0.375 * kvco, 0.60), hold_table(2e9 + 0.375 * kvco, 1.10)]
    assert bench.lock_trim(tables, HELD)[1] == 4


def test_trim_fails_with_the_hold_runs_swapped():
    kvco = model.KVCO_REFERENCE
    tables = [hold_table(2e9 + 0.25 * kvco, 0.60), hold_table(2e9 - 0.25 * kvco, 1.10)]
    with pytest.raises(operating.OperatingError):
        bench.lock_trim(tables, HELD)
    with pytest.raises(bench.BenchError):
        bench.lock_trim(tables[:1], HELD)


# STATIC OFFSET
def test_cycle_offsets_add_the_input_error_to_the_charge():
    offsets = bench.cycle_offsets_ps([0.0, 0.5e-12, 0.0], [-ICP * 1e-12, 0.0, ICP * 2e-12], ICP)
    assert offsets == pytest.approx([1.0, 0.5, -2.0])


# CHARGE GAIN
def gain_run(gains, offset=0.4e-12, aligned_charge=-2e-15, tail=0.0):
    """Errors and charges of the gain run for a pump with a gain at each skew and a settling tail."""
    skews = np.array(bench.gain_skews())
    errors = skews + offset
    charges = np.full(skews.size, aligned_charge)
    for skew, held in bench.skew_blocks(skews)[1:]:
        settling = tail * np.exp(-np.arange(held.size) / 1.5)
        charges[held] += ICP * (gains[round(skew * 1e12)] * skew + settling * skew)
    return skews, errors, charges


def test_gain_figures_of_an_ideal_pump():
    skews, errors, charges = gain_run({skew: 1.0 for skew in bench.SKEWS_PS})
    gains, moves, slope, spread = bench.gain_figures(skews, errors, charges, ICP)
    assert list(gains.values()) == pytest.approx([1.0] * len(bench.SKEWS_PS))
    assert slope == pytest.approx(1.0)
    assert spread == pytest.approx(0.0, abs=1e-9)
    assert max(abs(move) for move in moves.values()) < 1e-12


def test_gain_figures_keep_each_skew_apart():
    # weak on the up side, strong on the down side, in both orders
    for low, high in ((20, -20), (-50, 100)):
        table = {skew: 1.0 for skew in bench.SKEWS_PS}
        table[low], table[high] = 0.96, 1.05
        gains, _, slope, spread = bench.gain_figures(*gain_run(table), ICP)
        assert gains[low * 1e-12] == pytest.approx(0.96)
        assert gains[high * 1e-12] == pytest.approx(1.05)
        assert min(gains.values()) == pytest.approx(0.96)
        assert max(gains.values()) == pytest.approx(1.05)
        assert spread > 0


def test_gain_figures_read_after_the_tail():
    # 10 % of extra gain decaying over 1.5 cycles: read at cycles 10 to 12 of
    # each skew it is gone, and it still moves between cycles 4 to 6 and 7 to 9
    skews, errors, charges = gain_run({skew: 1.0 for skew in bench.SKEWS_PS}, tail=0.1)
    gains, moves, _, _ = bench.gain_figures(skews, errors, charges, ICP)
    assert list(gains.values()) == pytest.approx([1.0] * len(bench.SKEWS_PS), abs=2e-3)
    moved = bench.gain_figures(skews[:-6], errors[:-6], charges[:-6], ICP)[1]
    assert abs(moved[-20e-12]) > 10 * abs(moves[-20e-12])


def test_gain_figures_need_an_aligned_lead_and_held_skews():
    skews, errors, charges = gain_run({skew: 1.0 for skew in bench.SKEWS_PS})
    with pytest.raises(bench.BenchError):
        bench.gain_figures(skews[bench.ALIGNED_CYCLES:], errors[bench.ALIGNED_CYCLES:],
                           charges[bench.ALIGNED_CYCLES:], ICP)
    short = bench.ALIGNED_CYCLES + 2 * bench.SKEW_READ - 1
    with pytest.raises(bench.BenchError):
        bench.gain_figures(skews[:short], errors[:short], charges[:short], ICP)


def test_skew_blocks_follow_the_run():
    blocks = bench.skew_blocks([0, 0, 0, 1, 1, -1, -1, -1])
    assert [skew for skew, _ in blocks] == [0, 1, -1]
    assert [held.tolist() for _, held in blocks] == [[0, 1, 2], [3, 4], [5, 6, 7]]


# DC CURRENTS
def test_dc_figures_of_a_known_sweep():
    sweep = np.array([0.40, 0.55, 0.70, 0.85, 1.00, 1.15, 1.30])
    up = np.full(sweep.size, 600e-6)
    down = up * np.array([1.0, 1.0, 1.0, 0.99, 1.0, 1.0, 1.02])
    idle = np.array([0.1e-9, -0.3e-9, 0, 0, 0, 0, 0.2e-9])
    icp, mismatch, leakage = bench.dc_figures((sweep, np.column_stack([up, down, idle])))
    assert icp == pytest.approx(597e-6)
    assert mismatch == pytest.approx(-0.02 / 1.01)
    assert leakage == pytest.approx(0.3e-9)
    with pytest.raises(bench.BenchError):
        bench.dc_figures((sweep, np.column_stack([up, -down, idle])))
    with pytest.raises(pump.PumpError):
        bench.dc_figures((sweep, np.column_stack([up, down * np.nan, idle])))
