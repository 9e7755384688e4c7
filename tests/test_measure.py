import numpy as np
import pytest

from holm import measure


def square(period, shift, count, step=1e-12, high=1.8):
    time = np.arange(0, period * count, step)
    value = np.where(((time - shift) % period) < period / 2, high, 0.0)
    return time, value


def test_rising_and_falling_crossings_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 0.0, 2.0])
    assert measure.crossings(time, value, 1.0, "rise") == pytest.approx([0.5, 2.5])
    assert measure.crossings(time, value, 1.0, "fall") == pytest.approx([1.5])
    assert measure.crossings(time, value, 1.0, "both") == pytest.approx([0.5, 1.5, 2.5])


def test_frequency_of_a_sine():
    time = np.linspace(0, 20e-9, 20001)
    value = np.sin(2 * np.pi * 2.0e9 * time + 0.3)
    assert measure.frequency(time, value, 0.0) == pytest.approx(2.0e9, rel=1e-5)
    assert measure.frequency(time, value, 0.0, start=10e-9) == pytest.approx(2.0e9, rel=1e-5)


def test_frequency_needs_three_edges():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, np.sin(2 * np.pi * 1e9 * time), 0.0)


def test_phase_error_sign_follows_the_late_edge():
    reference = np.array([10e-9, 20e-9, 30e-9])
    late = reference + np.array([50e-12, 30e-12, -20e-12])
    errors = measure.phase_errors(reference, late, 10e-9)
    assert errors == pytest.approx([50e-12, 30e-12, -20e-12])
    swapped = measure.phase_errors(late, reference, 10e-9)
    assert swapped == pytest.approx([-50e-12, -30e-12, 20e-12])


def test_phase_error_from_waveforms():
    period = 10e-9
    time, reference = square(period, 2e-9, 5)
    _, feedback = square(period, 2e-9 + 37e-12, 5)
    errors = measure.phase_errors(measure.crossings(time, reference, 0.9),
                                  measure.crossings(time, feedback, 0.9), period)
    assert errors == pytest.approx(np.full(errors.size, 37e-12), abs=1.5e-12)


def test_unpaired_feedback_is_not_a_number():
    errors = measure.phase_errors([10e-9, 20e-9], [10.1e-9], 10e-9)
    assert errors[0] == pytest.approx(0.1e-9)
    assert np.isnan(errors[1])


def test_cycle_count_is_half_open():
    edges = np.arange(1, 11) * 1.0
    assert measure.cycles_between(edges, 0.0, 10.0) == 10
    assert measure.cycles_between(edges, 1.0, 10.0) == 9
    with pytest.raises(measure.MeasurementError):
        measure.cycles_between(edges, 5.0, 5.0)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
])
def test_garbled_waveforms_are_refused(time, value):
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, value, 0.5)


def test_missing_edges_are_refused():
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors([], [1.0], 10e-9)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_worst_magnitude_picks_either_sign_in_either_order():
    assert measure.worst_magnitude([3.0, -7.0]) == 7.0
    assert measure.worst_magnitude([-7.0, 3.0]) == 7.0
    assert measure.worst_magnitude([-2.0, 5.0]) == 5.0
    assert measure.worst_magnitude([5.0, -2.0]) == 5.0
    with pytest.raises(measure.MeasurementError):
        measure.worst_magnitude([])
    with pytest.raises(measure.MeasurementError):
        measure.worst_magnitude([1.0, np.nan])


@pytest.mark.parametrize("offset, move, gain, sign", [
    (20e-12, 0.01, 100e6, 1),
    (-20e-12, -0.01, 100e6, 1),
    (20e-12, -0.01, 100e6, -1),
    (-20e-12, 0.01, 100e6, -1),
    (20e-12, -0.01, -100e6, 1),
    (20e-12, 0.0, 100e6, -1),
])
def test_correction_sign(offset, move, gain, sign):
    assert measure.correction_sign(offset, move, gain) == sign


def test_correction_sign_refuses_garbage():
    with pytest.raises(measure.MeasurementError):
        measure.correction_sign(0.0, 0.01, 100e6)
    with pytest.raises(measure.MeasurementError):
        measure.correction_sign(20e-12, np.nan, 100e6)


@pytest.mark.parametrize("starts, gain, sign", [
    # both starts drift up by 6 mV, the offset adds +-2 mV
    ([(20e-12, 8e-3), (-20e-12, 4e-3)], 100e6, 1),
    ([(-20e-12, 4e-3), (20e-12, 8e-3)], 100e6, 1),
    ([(20e-12, 4e-3), (-20e-12, 8e-3)], 100e6, -1),
    ([(20e-12, 8e-3), (-20e-12, 4e-3)], -100e6, -1),
    ([(20e-12, -4e-3), (-20e-12, -8e-3)], 100e6, 1),
    ([(20e-12, 5e-3), (-20e-12, 5e-3)], 100e6, -1),
])
def test_offset_correction_sign(starts, gain, sign):
    assert measure.offset_correction_sign(starts, gain) == sign


def test_offset_correction_sign_refuses_garbage():
    with pytest.raises(measure.MeasurementError):
        measure.offset_correction_sign([(20e-12, 8e-3)], 100e6)
    with pytest.raises(measure.MeasurementError):
        measure.offset_correction_sign([(20e-12, 8e-3), (10e-12, 4e-3)], 100e6)
    with pytest.raises(measure.MeasurementError):
        measure.offset_correction_sign([(20e-12, np.nan), (-20e-12, 4e-3)], 100e6)


def test_average_power_of_a_known_draw():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -2e-3, -4e-3)
    assert measure.average_power(time, current, 1.8, 0.0, 10e-9) == pytest.approx(5.4e-3, rel=1e-2)
    assert measure.average_power(time, current, 1.8, 6e-9, 9e-9) == pytest.approx(7.2e-3, rel=1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.average_power(time, current, 1.8, 9e-9, 6e-9)
    with pytest.raises(measure.MeasurementError):
        measure.average_power(time, current, 1.8, 0.0, 20e-9)


def test_table_reader_drops_repeated_time_points(tmp_path):
    from holm import spice
    path = tmp_path / "waves"
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n1e-9 3 1e-9 7\n2e-9 4 2e-9 8\n")
    time, values = spice.read_table(str(path))
    assert time == pytest.approx([0, 1e-9, 2e-9])
    assert values[:, 0] == pytest.approx([1, 3, 4])
    assert values[:, 1] == pytest.approx([5, 7, 8])


def test_table_reader_refuses_missing_and_backward_tables(tmp_path):
    from holm import spice
    with pytest.raises(spice.SimulationError):
        spice.read_table(str(tmp_path / "absent"))
    path = tmp_path / "backward"
    path.write_text("0 1\n2e-9 2\n1e-9 3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(str(path))


# DIVIDE RATIO

def tank_and_feedback(ratio, cycles=200, period=0.5e-9, offset=0.1e-9):
    fast = np.arange(1, cycles + 1) * period
    slow = np.arange(0, cycles // ratio + 1) * ratio * period + offset
    return fast, slow


def test_divide_ratio_of_a_divider_by_twenty():
    fast, slow = tank_and_feedback(20)
    assert measure.divide_ratio(fast, slow, 5e-9, 6) == 20


def test_divide_ratio_sees_a_divider_by_ten():
    fast, slow = tank_and_feedback(10)
    assert measure.divide_ratio(fast, slow, 5e-9, 6) == 10


def test_divide_ratio_ignores_periods_before_the_start():
    fast, slow = tank_and_feedback(20)
    early = np.sort(np.append(slow, [2.05e-9, 3.05e-9]))
    assert measure.divide_ratio(fast, early, 5e-9, 6) == 20


def test_divide_ratio_rejects_a_slipping_divider_in_either_order():
    fast, slow = tank_and_feedback(20)
    for shift in (0.5e-9, -0.5e-9):
        moved = slow.copy()
        moved[3] += shift
        with pytest.raises(measure.MeasurementError, match="irregular"):
            measure.divide_ratio(fast, moved, 5e-9, 6)


def test_divide_ratio_needs_enough_feedback_edges():
    fast, slow = tank_and_feedback(20)
    with pytest.raises(measure.MeasurementError):
        measure.divide_ratio(fast, slow, 5e-9, 10)
    with pytest.raises(measure.MeasurementError):
        measure.divide_ratio(fast, slow[:1], 0, 1)


def test_divide_ratio_rejects_garbled_edges():
    fast, slow = tank_and_feedback(20)
    with pytest.raises(measure.MeasurementError):
        measure.divide_ratio(fast, slow[::-1], 5e-9, 6)
    with pytest.raises(measure.MeasurementError):
        measure.divide_ratio(np.append(fast, np.nan), slow, 5e-9, 6)
    with pytest.raises(measure.MeasurementError):
        measure.divide_ratio([], slow, 5e-9, 6)


# KIT HEADER

def test_kit_header_names_the_crossings_models():
    from holm import spice
    header = spice.kit_header("ss", -40, "high", "high")
    assert "parameters_fet_ss.spice" in header and "corners/ss.spice" in header
    assert "res_high__cap_high.spice" in header and ".temp -40" in header
    assert "_ff" not in header and "tt.spice" not in header
    assert "res_typical__cap_typical.spice" in spice.kit_header("tt", 27, "nom", "nom")


def test_kit_header_rejects_an_unknown_corner():
    from holm import spice
    with pytest.raises(spice.SimulationError):
        spice.kit_header("sss", -40, "high", "high")
    with pytest.raises(spice.SimulationError):
        spice.kit_header("ss", -40, "nom", "high")


def test_window_mean_weights_by_time():
    # dense steps near zero: the mean of the points alone would read 1/6
    time = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 4.0])
    value = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 1.0])
    assert measure.window_mean(time, value, 0.0, 4.0) == pytest.approx(1.8 / 4)
    assert measure.window_mean(time, value, 0.4, 4.0) == pytest.approx(0.5)
    assert measure.window_mean(time, 2 * value, 0.4, 4.0) == pytest.approx(1.0)


def test_window_mean_of_a_ramp_and_a_sine():
    time = np.linspace(0.0, 30e-9, 3001)
    assert measure.window_mean(time, 0.85 + 1e6 * time, 15e-9, 30e-9) == pytest.approx(0.85 + 22.5e-3)
    ripple = 0.9 + 0.01 * np.sin(2 * np.pi * 1e9 * time)
    assert measure.window_mean(time, ripple, 15e-9, 30e-9) == pytest.approx(0.9, abs=1e-6)


def test_window_mean_refuses_a_window_outside_or_backwards():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(measure.MeasurementError):
        measure.window_mean(time, time, 0.5, 1.5)
    with pytest.raises(measure.MeasurementError):
        measure.window_mean(time, time, 0.6, 0.4)
    with pytest.raises(measure.MeasurementError):
        measure.window_mean(time, time, float("nan"), 0.4)
