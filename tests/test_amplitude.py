import numpy as np
import pytest

from holm.amplitude import (codes_from_bits, count_reversals, cycle_peaks, error_pct,
                            peak_amplitude, worst)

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


def test_reversals():
    assert count_reversals([10, 11, 12, 12, 11, 12]) == 2
    assert count_reversals([12, 11, 11, 10]) == 0
    assert count_reversals([20, 20, 20]) == 0
    assert count_reversals([20]) == 0
    with pytest.raises(ValueError):
        count_reversals([])
    with pytest.raises(ValueError):
        count_reversals([1, np.nan, 2])
