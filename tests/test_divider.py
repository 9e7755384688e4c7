import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SPEC = importlib.util.spec_from_file_location("divider_bench", os.path.join(ROOT, "benches", "divider.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


# CYCLE COUNTS

def test_counts_twenty_fast_edges_per_slow_period():
    fast = np.arange(1, 201) * 0.5e-9
    slow = np.arange(0, 11) * 10e-9 + 0.1e-9
    assert bench.cycle_counts(fast, slow) == [20] * 10


def test_counts_a_missing_fast_edge():
    fast = np.delete(np.arange(1, 81) * 0.5e-9, 30)
    slow = np.arange(0, 5) * 10e-9 + 0.1e-9
    assert bench.cycle_counts(fast, slow) == [20, 19, 20, 20]


def test_counts_need_two_slow_edges():
    with pytest.raises(bench.BenchError):
        bench.cycle_counts(np.arange(10) * 1e-9, [5e-9])


def test_worst_count_picks_the_outlier_in_either_order():
    assert bench.worst_count([20, 20, 21, 20], 20) == 21
    assert bench.worst_count([21, 20, 20, 19], 20) == 19
    assert bench.worst_count([19, 20, 20, 21], 20) == 19
    assert bench.worst_count([20, 18, 22], 20) == 18
    assert bench.worst_count([22, 18, 20], 20) == 18


def test_worst_count_needs_counts():
    with pytest.raises(bench.BenchError):
        bench.worst_count([], 20)


# DUTY CYCLE

def test_duty_cycle_of_a_known_clock():
    rises = np.arange(0, 10) * 1e-9
    falls = rises + 0.3e-9
    assert bench.duty_cycle(rises, falls) == pytest.approx(0.3, abs=1e-9)


def test_duty_cycle_swapped_edges_give_the_complement():
    rises = np.arange(0, 10) * 1e-9 + 0.3e-9
    falls = np.arange(0, 11) * 1e-9
    assert bench.duty_cycle(rises, falls) == pytest.approx(0.7, abs=1e-9)


def test_duty_cycle_rejects_a_period_without_one_fall():
    rises = np.arange(0, 5) * 1e-9
    falls = np.array([0.4e-9, 1.4e-9, 3.4e-9])
    with pytest.raises(bench.BenchError):
        bench.duty_cycle(rises, falls)


def test_duty_cycle_needs_edges():
    with pytest.raises(bench.BenchError):
        bench.duty_cycle([1e-9], [1.5e-9])


# CAUSAL DELAY

def test_causal_delay_walks_back_through_every_stage():
    tank = np.arange(0, 100) * 0.5e-9
    d2 = np.arange(0, 50) * 1e-9 + 0.05e-9
    clock = d2 + 0.28e-9
    fb = np.array([10, 20, 30]) * 1e-9 + 0.05e-9 + 0.28e-9 + 0.15e-9
    assert bench.causal_delay(fb, [tank, d2, clock]) == pytest.approx(0.48e-9, abs=1e-15)


def test_causal_delay_is_not_fooled_by_a_later_first_stage_edge():
    tank = np.arange(0, 100) * 0.5e-9
    d2 = np.arange(0, 50) * 1e-9 + 0.3e-9
    fb = d2[[10, 20]] + 0.7e-9
    assert bench.causal_delay(fb, [tank, d2]) == pytest.approx(0.7e-9 + 0.3e-9, abs=1e-15)


def test_causal_delay_without_a_cause_raises():
    with pytest.raises(bench.BenchError):
        bench.causal_delay([1e-9], [[2e-9]])
    with pytest.raises(bench.BenchError):
        bench.causal_delay([], [[0.0]])


# AVERAGE

def test_mean_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 10e-9, 101)
    assert bench.mean_over(time, 2 * time / 10e-9, 2e-9, 6e-9) == pytest.approx(0.8, rel=1e-9)


def test_mean_on_an_uneven_grid():
    time = np.array([0, 1e-9, 1.1e-9, 4e-9])
    value = np.array([1.0, 1.0, 3.0, 3.0])
    expected = (1.0 * 1e-9 + 2.0 * 0.1e-9 + 3.0 * 2.9e-9) / 4e-9
    assert bench.mean_over(time, value, 0, 4e-9) == pytest.approx(expected, rel=1e-9)


def test_mean_outside_the_waveform_raises():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(bench.BenchError):
        bench.mean_over(time, time, 5e-9, 12e-9)
    with pytest.raises(bench.BenchError):
        bench.mean_over(time, time, 6e-9, 5e-9)


# TABLES

def test_read_columns_of_a_garbled_table_raises():
    with pytest.raises(bench.BenchError):
        bench.read_columns(os.path.join(CASES, "divider_chain_garbled.txt"), ["time", "tank"])


def test_read_columns_of_a_missing_table_raises(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_columns(str(tmp_path / "absent.txt"), ["time", "tank"])


def test_read_columns_by_name():
    columns = bench.read_columns(os.path.join(CASES, "divider_chain_short.txt"), ["time", "tank"])
    assert list(columns["tank"]) == [1.0, 2.0]


# COUNTER STATE

def test_counter_state_reads_q0_first():
    assert bench.counter_state([1.8, 0.0, 0.02, 1.75, 1.79], 1.8) == "10011"
    assert bench.counter_state([0.0, 1.8, 1.8, 0.0, 0.0], 1.8) == "01100"


def test_counter_state_rejects_a_mid_level_or_a_short_list():
    with pytest.raises(bench.BenchError):
        bench.counter_state([1.8, 0.9, 0.0, 0.0, 0.0], 1.8)
    with pytest.raises(bench.BenchError):
        bench.counter_state([1.8, 0.0, 0.0, 0.0], 1.8)


def test_initial_conditions_hold_both_outputs_of_every_flop():
    lines = bench.initial_conditions("10011", 1.8).splitlines()
    assert lines[0] == ".ic v(xdiv10.q0)=1.8 v(xdiv10.qb0)=0.0"
    assert lines[1] == ".ic v(xdiv10.q1)=0 v(xdiv10.qb1)=1.8"
    assert len(lines) == 5
    assert bench.initial_conditions(None, 1.8) == ""


def test_initial_conditions_reject_a_bad_state():
    with pytest.raises(bench.BenchError):
        bench.initial_conditions("1001", 1.8)
    with pytest.raises(bench.BenchError):
        bench.initial_conditions("10021", 1.8)


# PHASE PATH

def test_pulse_skew_of_known_edges():
    early = np.arange(0, 10) * 10e-9
    late = early + 1.2e-9
    assert bench.pulse_skew(early, late, -1) == pytest.approx(1.2e-9)
    assert bench.pulse_skew(early, late, 45e-9) == pytest.approx(1.2e-9)


def test_pulse_skew_takes_the_following_edge_not_the_preceding_one():
    early = np.arange(0, 10) * 10e-9 + 3e-9
    late = np.arange(0, 10) * 10e-9 + 1e-9
    assert bench.pulse_skew(early, late, 0) == pytest.approx(8e-9)


def test_pulse_skew_needs_pairs():
    with pytest.raises(bench.BenchError):
        bench.pulse_skew([1e-9, 2e-9], [5e-9], 0)
    with pytest.raises(bench.BenchError):
        bench.pulse_skew([1e-9, 2e-9], [3e-9], 5e-9)


def test_supply_slope_keeps_its_sign_in_either_order():
    assert bench.supply_slope([100.0, 99.0], [1.75, 1.85]) == pytest.approx(-10.0)
    assert bench.supply_slope([99.0, 100.0], [1.85, 1.75]) == pytest.approx(-10.0)
    assert bench.supply_slope([99.0, 100.0], [1.75, 1.85]) == pytest.approx(10.0)


def test_supply_slope_refuses_one_supply():
    with pytest.raises(bench.BenchError):
        bench.supply_slope([1.0, 2.0], [1.8, 1.8])
    with pytest.raises(bench.BenchError):
        bench.supply_slope([1.0], [1.8])


def test_printed_value_takes_the_last_and_refuses_a_missing_name():
    log = "vdig_0 = 1.49\nvdig_1 = 1.50\nvdig_1 = 1.51\n"
    assert bench.printed_value(log, "vdig_0") == pytest.approx(1.49)
    assert bench.printed_value(log, "vdig_1") == pytest.approx(1.51)
    with pytest.raises(bench.BenchError):
        bench.printed_value(log, "vdig_2")
    with pytest.raises(bench.BenchError):
        bench.printed_value("vdig_0 = abc\n", "vdig_0")
