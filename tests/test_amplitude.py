import numpy as np
import pytest

from holm.amplitude import (code_steps, codes_from_bits, crossing_code, cycle_peaks,
                            direction_changes, divides_by_two, division_counts, error_pct, peak_amplitude,
                            value_range, worst)

FREQUENCY = 2e9


def tank(amplitude, offset=0.0, cycles=40, points=25):
    time = np.arange(cycles * points) / (points * FREQUENCY)
    swing = amplitude / 2 * np.sin(2 * np.pi * FREQUENCY * time + 0.3)
    return time, 1.5 + swing + offset / 2, 1.5 - swing - offset / 2


# PEAK AMPLITUDE
def test_differential_peak_of_a_sine():
    time, positive, negative = tank(0.6)
    assert peak_amplitude(time, positive, negative, 2e-9, 18e-9) == pytest.approx(0.6, rel=2e-3)


def test_offset_counts_with_its_sign():
    time, positive, negative = tank(0.6, offset=0.1)
    assert peak_amplitude(time, positive, negative, 2e-9, 18e-9) == pytest.approx(0.7, rel=2e-3)
    assert peak_amplitude(time, negative, positive, 2e-9, 18e-9) == pytest.approx(0.5, rel=2e-3)


def test_only_the_window_counts():
    time, positive, negative = tank(0.4)
    later = time >= 10e-9
    positive[later] = 1.5 + (positive[later] - 1.5) * 1.5
    negative[later] = 1.5 + (negative[later] - 1.5) * 1.5
    assert peak_amplitude(time, positive, negative, 11e-9, 19e-9) == pytest.approx(0.6, rel=2e-3)
    assert peak_amplitude(time, positive, negative, 1e-9, 9e-9) == pytest.approx(0.4, rel=2e-3)


def test_one_peak_a_cycle():
    time, positive, negative = tank(0.6)
    assert cycle_peaks(time, positive, negative, 0.0, 10e-9).size in (19, 20)


@pytest.mark.parametrize("bad", ["empty", "nan", "short", "length"])
def test_bad_waveform_raises(bad):
    time, positive, negative = tank(0.6)
    if bad == "empty":
        time, positive, negative = [], [], []
    elif bad == "nan":
        positive[100] = np.nan
    elif bad == "length":
        negative = negative[:-1]
    stop = 0.6e-9 if bad == "short" else 18e-9
    with pytest.raises(ValueError):
        peak_amplitude(time, positive, negative, 0.0, stop)


# ERROR AND WORST CASE
def test_error_sign():
    assert error_pct(0.63, 0.6) == pytest.approx(5.0)
    assert error_pct(0.57, 0.6) == pytest.approx(-5.0)
    with pytest.raises(ValueError):
        error_pct(float("nan"), 0.6)


def test_worst_in_both_orders():
    assert worst([3.0, -5.0]) == -5.0
    assert worst([-5.0, 3.0]) == -5.0
    assert worst([2.0, -1.0]) == 2.0
    assert worst([-1.0, 2.0]) == 2.0
    with pytest.raises(ValueError):
        worst([])


# CODES
def test_codes_most_significant_first():
    bits = np.array([[1.8, 0, 0, 0, 1.8, 1.8], [0, 0, 0, 0, 0, 1.7]])
    assert list(codes_from_bits(bits, 0.9)) == [35, 1]
    with pytest.raises(ValueError):
        codes_from_bits([[0.0, np.nan]], 0.9)


# WINDOW EDGES FROM THE SWEEP
SWEEP = [63, 55, 47, 39, 31, 23, 15, 7, 0]


def test_crossing_between_sweep_codes():
    margins = [0.5 * (code - 27) for code in SWEEP]
    assert crossing_code(SWEEP, margins) == pytest.approx(27.0)
    assert crossing_code(SWEEP[::-1], margins[::-1]) == pytest.approx(27.0)
    uneven = [3.0 if code >= 31 else -1.0 for code in SWEEP]
    assert crossing_code(SWEEP, uneven) == pytest.approx(25.0)


def test_crossing_must_rise_once():
    with pytest.raises(ValueError):
        crossing_code(SWEEP, [1.0] * len(SWEEP))
    with pytest.raises(ValueError):
        crossing_code(SWEEP, [-(code - 27.0) for code in SWEEP])
    with pytest.raises(ValueError):
        crossing_code(SWEEP, [1, -1, 1, -1, 1, -1, 1, -1, -2])
    with pytest.raises(ValueError):
        crossing_code(SWEEP[:-1], [0.0] * len(SWEEP))
    with pytest.raises(ValueError):
        crossing_code([5, 5], [-1.0, 1.0])


# REVERSALS AS THE STATE MACHINE MAKES THEM
def test_steps_against_the_settling_direction_reverse():
    assert direction_changes([22, 23, 24, 23], [0, 0, 1, 1], [0, 0, 0, 0]) == 1
    assert direction_changes([26, 25, 24, 25, 24], [0, 0, 1, 1, 1], [0, 0, 0, 0, 0]) == 2


def test_steady_and_onward_steps_do_not_reverse():
    assert direction_changes([22, 23, 24, 24], [0, 0, 1, 1], [0, 0, 0, 0]) == 0
    assert direction_changes([22, 23, 24, 25], [0, 0, 1, 1], [0, 0, 0, 0]) == 0
    assert direction_changes([30, 30, 30], [0, 1, 1], [0, 0, 0]) == 0


def test_reversals_before_settling_are_the_logic_s_own():
    assert direction_changes([22, 23, 22, 23], [0, 0, 0, 1], [0, 0, 0, 0]) == 0


def test_an_unreachable_window_counts_as_a_reversal():
    assert direction_changes([7, 8, 8], [0, 0, 0], [0, 0, 1]) == 1
    assert direction_changes([7, 8, 8], [0, 0, 0], [0, 0, 3]) == 0


def test_direction_changes_refuses_bad_input():
    with pytest.raises(ValueError):
        direction_changes([1, 2], [0], [0, 0])
    with pytest.raises(ValueError):
        direction_changes([1.5, 2], [0, 0], [0, 0])
    with pytest.raises(ValueError):
        direction_changes([], [], [])


def test_code_steps():
    assert code_steps([22, 22, 23, 23, 24, 23]) == [22, 23, 24, 23]


# DIVIDER COUNT
def divider_waves(ratio, time_stop=100e-9, points=50):
    time = np.arange(int(time_stop * FREQUENCY * points)) / (FREQUENCY * points)
    tank = 0.2 * np.sin(2 * np.pi * FREQUENCY * time) + 0.01 * np.sin(2 * np.pi * 3 * FREQUENCY * time)
    divided = np.tanh(5 * np.sin(2 * np.pi * FREQUENCY / ratio * time + 0.4))
    return time, tank, divided


def test_division_by_two():
    time, tank, divided = divider_waves(2)
    tank_count, divided_count = division_counts(time, tank, divided, 0.0, 100e-9)
    assert divided_count in (98, 99)
    assert tank_count in (2 * divided_count - 1, 2 * divided_count)


@pytest.mark.parametrize("start", [index * 0.05e-9 for index in range(20)])
def test_division_by_two_at_any_window_start(start):
    # 1.98 GHz in a 50 ns window: counting each signal over the whole window
    # gave 98 tank cycles against 50 divided ones at some starts.
    time = np.arange(int(120e-9 * 50 * 1.98e9)) / (50 * 1.98e9)
    tank = np.sin(2 * np.pi * 1.98e9 * time)
    divided = np.tanh(5 * np.sin(2 * np.pi * 0.99e9 * (time - 30e-12)))
    tank_count, divided_count = division_counts(time, tank, divided, start + 50e-9, start + 100e-9)
    assert abs(tank_count - 2 * divided_count) <= 1
    assert divided_count in (48, 49)


def test_division_by_one_or_four_is_seen():
    for ratio, expected in ((1, 200), (4, 50)):
        time, tank, divided = divider_waves(ratio)
        assert abs(division_counts(time, tank, divided, 0.0, 100e-9)[1] - expected) <= 1


def test_a_stopped_divider_fails():
    time, tank, _ = divider_waves(2)
    with pytest.raises(ValueError):
        division_counts(time, tank, np.full_like(time, 0.9), 0.0, 100e-9)
    with pytest.raises(ValueError):
        division_counts(time, tank, tank[:-1], 0.0, 100e-9)


def test_register_target_codes_and_refusals():
    from holm import amplitude
    assert amplitude.register_target("0.4") == (0.4, 0)
    assert amplitude.register_target("0.8") == (0.8, 8)
    assert amplitude.register_target("0.65") == (0.65, 5)
    for text in ("0.43", "0.85", "0.35", "volts"):
        with pytest.raises(ValueError):
            amplitude.register_target(text)


def test_bias_cells_target_bits_most_significant_first():
    from holm import amplitude
    lines = amplitude.bias_cells(1.71, 0b1010)
    assert lines[0] == "vdd_source vdd 0 1.71"
    assert " iptat_core vdd 0 vdd 0 0 icp " in lines[2]
    assert " iptat_core 0 0 0 0 0 icp " in amplitude.bias_cells(1.8, 0)[2]


def test_a_free_running_divider_fails_the_count():
    # div2 on a false operating point ran free at 1.84 GHz with 0.1 V of swing
    # and gave 92 cycles for 99 tank cycles.
    time = np.arange(int(60e-9 * 50 * 2e9)) / (50 * 2e9)
    tank = 0.4 * np.sin(2 * np.pi * 2e9 * time)
    free = 0.1 * np.sin(2 * np.pi * 1.84e9 * time) + 0.02 * np.sin(2 * np.pi * 2e9 * time)
    tank_count, divided_count = division_counts(time, tank, free, 5e-9, 55e-9)
    assert divided_count in (91, 92)
    assert not divides_by_two(tank_count, divided_count)
    halved = np.tanh(5 * np.sin(2 * np.pi * 1e9 * time + 0.4))
    assert divides_by_two(*division_counts(time, tank, halved, 5e-9, 55e-9))


def test_divides_by_two_edges():
    assert divides_by_two(98, 49) and divides_by_two(99, 49) and divides_by_two(97, 49)
    assert not divides_by_two(96, 49)
    assert not divides_by_two(49, 49)
    assert not divides_by_two(196, 49)
    assert not divides_by_two(0, 0)


def test_value_range_of_a_false_bias():
    assert value_range("bias", [1.04, 1.05, 1.03]) == (1.03, 1.05)
    low, high = value_range("bias", [491.7, 491.6])
    assert high > 1.8
    with pytest.raises(ValueError):
        value_range("bias", [1.0, np.nan])
    with pytest.raises(ValueError):
        value_range("bias", [])


def test_settled_value_of_an_exponential():
    from holm.amplitude import settled_value
    tau = 15e-9
    falling = [0.1 + 0.02 * np.exp(-time / tau) for time in (28e-9, 34e-9, 40e-9)]
    assert settled_value(*falling) == pytest.approx(0.1, abs=1e-9)
    rising = [-0.05 - 0.03 * np.exp(-time / tau) for time in (28e-9, 34e-9, 40e-9)]
    assert settled_value(*rising) == pytest.approx(-0.05, abs=1e-9)


def test_settled_value_leaves_a_series_that_does_not_converge():
    from holm.amplitude import settled_value
    assert settled_value(0.1, 0.1, 0.1) == 0.1
    assert settled_value(0.0, 0.01, 0.02) == 0.02
    assert settled_value(0.0, 0.01, 0.03) == 0.03
    assert settled_value(0.0, 0.01, 0.005) == 0.005
    with pytest.raises(ValueError):
        settled_value(0.0, np.nan, 0.1)


# CALIBRATION STARTS FROM THE SETTLED MARGINS
def bench_module():
    import importlib.util
    import os
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    spec = importlib.util.spec_from_file_location("amplitude_bench", os.path.join(root, "benches", "amplitude.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_settled_edges_move_the_starts_inwards():
    bench = bench_module()
    # tt, 0.4 V: plain 9.17 to 11.47, settled 11.27 to 13.62; both runs settled at 12
    assert bench.starts(9.17, 11.47, (11.27, 13.62)) == ((9, 2), (16, 2))
    # tt, 0.6 V: plain 22.27 to 26.12, settled 23.41 to 27.84; 25 and 27
    assert bench.starts(22.27, 26.12, (23.41, 27.84)) == ((21, 2), (30, 2))


def test_settled_edges_never_pass_the_plain_bounds():
    bench = bench_module()
    plain = bench.starts(20.3, 30.6)
    # settled edges below the plain ones change nothing, and far above them
    # they move the lower start by at most ABOVE less SPREAD
    assert bench.starts(20.3, 30.6, (18.0, 29.0)) == plain
    assert bench.starts(20.3, 30.6, (40.0, 40.0)) == ((21, 2), plain[1])
    assert bench.starts(20.3, 30.6, (None, None)) == plain
    assert bench.starts(49.0, None, (50.5, None)) == ((48, 2), (63, 0))
