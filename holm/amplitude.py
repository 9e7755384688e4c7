"""Amplitude and tail-code measurements for the amplitude loop bench."""
import numpy as np


def _clean(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def cycle_peaks(time, positive, negative, start, stop):
    """Peaks of positive - negative, one for each whole cycle between start and stop.

    A cycle runs from one rising crossing of the window's mean to the next, and its peak is
    refined by a parabola through the largest sample and its neighbours.
    """
    time = _clean("time", time)
    signal = _clean("positive", positive) - _clean("negative", negative)
    if not (time.size == signal.size):
        raise ValueError("time and signals differ in length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise ValueError("fewer than 8 samples in the window")
    time, signal = time[inside], signal[inside]
    centred = signal - signal.mean()
    rising = np.flatnonzero((centred[:-1] < 0) & (centred[1:] >= 0))
    if rising.size < 3:
        raise ValueError("fewer than two whole cycles in the window")

    peaks = []
    for first, last in zip(rising[:-1], rising[1:]):
        index = first + int(np.argmax(signal[first:last + 1]))
        peak = signal[index]
        if 0 < index < signal.size - 1:
            left, right = signal[index - 1], signal[index + 1]
            curvature = left - 2 * peak + right
            if curvature < 0:
                peak = peak - (right - left) ** 2 / (8 * curvature)
        peaks.append(peak)
    return np.array(peaks)


def peak_amplitude(time, positive, negative, start, stop):
    """Mean of the cycle peaks of positive - negative between start and stop."""
    return float(np.mean(cycle_peaks(time, positive, negative, start, stop)))


def error_pct(amplitude, target):
    """Signed error of an amplitude against its target, in percent."""
    if not np.isfinite(amplitude) or not np.isfinite(target) or target <= 0:
        raise ValueError("amplitude and a positive target are needed")
    return 100.0 * (amplitude / target - 1.0)


def worst(values):
    """The value of largest magnitude, with its sign."""
    array = _clean("values", values)
    return float(array[int(np.argmax(np.abs(array)))])


def codes_from_bits(bits, threshold):
    """Integer codes from bit voltages, one column a bit, most significant first."""
    array = np.asarray(bits, dtype=float)
    if array.ndim != 2 or array.size == 0:
        raise ValueError("bits must be a non-empty 2-D table")
    if not np.all(np.isfinite(array)):
        raise ValueError("bits contain NaN or infinite values")
    weights = 2 ** np.arange(array.shape[1] - 1, -1, -1)
    return (array > threshold).astype(int) @ weights


def count_reversals(codes):
    """Number of times the direction of a code trace changes."""
    array = _clean("codes", codes)
    if np.any(array != np.round(array)):
        raise ValueError("codes must be whole numbers")
    steps = np.sign(np.diff(array))
    steps = steps[steps != 0]
    return int(np.count_nonzero(steps[1:] != steps[:-1]))
