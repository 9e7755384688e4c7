import numpy as np
import pytest

from holm import pump

PERIOD = 10e-9


def pulse_train(widths, amplitude, start=1e-9, step=1e-12):
    """A current of AMPLITUDE during each of WIDTHS, one pulse a period from START."""
    time = np.arange(0, start + len(widths) * PERIOD + 2e-9, step)
    current = np.zeros_like(time)
    for index, width in enumerate(widths):
        begin = start + index * PERIOD
        current[(time >= begin) & (time < begin + width)] = amplitude
    return time, current


def test_cycle_charge_of_known_pulses():
    time, current = pulse_train([100e-12, 250e-12], 600e-6)
    charges = pump.cycle_charges(time, current, [0.5e-9, 10.5e-9], PERIOD)
    assert charges == pytest.approx([60e-15, 150e-15], rel=2e-2)


def test_cycle_charge_rejects_windows_outside_the_run():
    time, current = pulse_train([100e-12], 600e-6)
    with pytest.raises(pump.PumpError):
        pump.cycle_charges(time, current, [5e-9], PERIOD)


def test_cycle_charge_rejects_garbled_input():
    time, current = pulse_train([100e-12], 600e-6)
    with pytest.raises(pump.PumpError):
        pump.cycle_charges(time, current[:-3], [0.5e-9], PERIOD)
    current[10] = np.nan
    with pytest.raises(pump.PumpError):
        pump.cycle_charges(time, current, [0.5e-9], PERIOD)


def test_offset_is_positive_for_net_down_charge():
    assert pump.offset_ps(-5.6e-15, 560e-6) == pytest.approx(10.0)
    assert pump.offset_ps(2.8e-15, 560e-6) == pytest.approx(-5.0)
    with pytest.raises(pump.PumpError):
        pump.offset_ps(1e-15, 0.0)


def test_worst_keeps_the_sign_in_both_orders():
    assert pump.worst([0.4, -1.2, 0.9]) == -1.2
    assert pump.worst([-1.2, 0.4, 1.5]) == 1.5
    with pytest.raises(pump.PumpError):
        pump.worst([])


def test_charge_gain_of_an_ideal_and_a_strong_pump():
    skews = np.array([100e-12, 20e-12, -20e-12, -100e-12])
    aligned = -3e-15
    ideal = aligned + 560e-6 * skews
    assert pump.charge_gains(skews, ideal, aligned, 560e-6) == pytest.approx([1, 1, 1, 1])
    strong = aligned + 2 * 560e-6 * skews
    assert pump.charge_gains(skews, strong, aligned, 560e-6) == pytest.approx([2, 2, 2, 2])


def test_charge_gain_sign_follows_the_skew():
    # a pump whose charge falls as fb comes later has a negative gain
    skews = np.array([50e-12, -50e-12])
    gains = pump.charge_gains(skews, -560e-6 * skews, 0.0, 560e-6)
    assert gains == pytest.approx([-1, -1])


def test_charge_gain_needs_skews_and_charges():
    with pytest.raises(pump.PumpError):
        pump.charge_gains([20e-12, 0.0], [1e-15, 0.0], 0.0, 560e-6)
    with pytest.raises(pump.PumpError):
        pump.charge_gains([20e-12], [1e-15, 2e-15], 0.0, 560e-6)


def test_pulse_widths_of_a_train():
    time, current = pulse_train([120e-12, 300e-12], 1.5)
    widths = pump.pulse_widths(time, current, 0.75, [0.9e-9, 10.9e-9], 500e-12)
    assert widths == pytest.approx([120e-12, 300e-12], abs=2e-12)


def test_pulse_widths_missing_pulse_fails():
    time, current = pulse_train([120e-12], 1.5)
    with pytest.raises(pump.PumpError):
        pump.pulse_widths(time, current, 0.75, [0.9e-9, 10.9e-9], 500e-12)


def test_settled_cycles_take_each_repeat_after_the_lead():
    skews = [0, 0, 0, 0, 10, 10, -10, -10, 30, 30]
    assert pump.settled_cycles(skews, 2).tolist() == [False, False, True, True, False, True, False, True,
                                                      False, True]
    # no lead: the second cycle already counts
    assert pump.settled_cycles(skews, 0)[1]
    # a skew held once is never read, in either order
    assert not pump.settled_cycles([0, 0, 10, -10, -10], 0)[2]
    assert not pump.settled_cycles([0, 0, -10, 10, 10], 0)[2]


def test_settle_movement_of_a_settling_reading():
    readings = [5.0, 3.0, 2.0, 1.6, 1.5, 1.4, 1.3, 1.2]
    assert pump.settle_movement(readings, 2) == pytest.approx(-0.2)
    assert pump.settle_movement(readings[::-1], 2) == pytest.approx(2.2)
    assert pump.settle_movement([0.7] * 6, 3) == 0.0


def test_settle_movement_needs_two_windows_of_finite_readings():
    with pytest.raises(pump.PumpError):
        pump.settle_movement([1.0, 1.1, 1.2], 2)
    with pytest.raises(pump.PumpError):
        pump.settle_movement([1.0, np.nan, 1.2, 1.3], 2)
    with pytest.raises(pump.PumpError):
        pump.settle_movement([1.0, 1.1], 0)


def test_gain_slope_of_an_ideal_and_a_strong_pump():
    errors = np.array([-100e-12, -20e-12, 0.0, 20e-12, 100e-12])
    slope, spread = pump.gain_slope(errors, -3e-15 + 560e-6 * errors, 560e-6)
    assert slope == pytest.approx(1.0)
    assert spread == pytest.approx(0.0, abs=1e-9)
    assert pump.gain_slope(errors, 2 * 560e-6 * errors, 560e-6)[0] == pytest.approx(2.0)
    assert pump.gain_slope(errors, -560e-6 * errors, 560e-6)[0] == pytest.approx(-1.0)


def test_gain_slope_spread_of_a_known_scatter():
    # residuals of +-d about a line through four points at -1, -1, +1, +1 units
    errors = np.array([-50e-12, -50e-12, 50e-12, 50e-12])
    scatter = np.array([1e-15, -1e-15, 1e-15, -1e-15])
    slope, spread = pump.gain_slope(errors, 600e-6 * errors + scatter, 600e-6)
    assert slope == pytest.approx(1.0)
    # sqrt(4 d^2 / 2 / (4 (50 ps)^2)) / Icp
    assert spread == pytest.approx(np.sqrt(4e-30 / 2 / (4 * 2.5e-21)) / 600e-6)


def test_gain_slope_needs_distinct_errors_and_a_current():
    with pytest.raises(pump.PumpError):
        pump.gain_slope([20e-12] * 3, [1e-15, 2e-15, 3e-15], 560e-6)
    with pytest.raises(pump.PumpError):
        pump.gain_slope([0.0, 20e-12], [0.0, 1e-14], 560e-6)
    with pytest.raises(pump.PumpError):
        pump.gain_slope([0.0, 20e-12, 40e-12], [0.0, 1e-14, np.nan], 560e-6)
    with pytest.raises(pump.PumpError):
        pump.gain_slope([0.0, 20e-12, 40e-12], [0.0, 1e-14, 2e-14], 0.0)
