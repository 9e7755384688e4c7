"""Edge times, frequency and phase error from simulated waveforms."""
import numpy as np


class MeasurementError(ValueError):
    pass


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a non-finite point")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which VALUE crosses LEVEL, linearly interpolated.

    EDGE is "rise", "fall" or "both".
    """
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"unknown edge {edge!r}")
    time, value = _check(time, value)
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[change + 1]
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]
    v0, v1 = value[change], value[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=None, stop=None):
    """Mean frequency from rising crossings between START and STOP."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasurementError("fewer than three rising crossings in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def window_mean(time, value, start, stop):
    """Time-weighted mean of VALUE over [START, STOP], with the ends interpolated."""
    time, value = _check(time, value)
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise MeasurementError("the window must be finite and stop must follow start")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("the window must lie inside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def phase_errors(reference_edges, feedback_edges, period):
    """Signed time from each reference edge to the nearest feedback edge.

    Positive when the feedback edge lags the reference. Feedback edges further
    than half a period from every reference edge are not paired.
    """
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasurementError("no edges to pair")
    if period <= 0:
        raise MeasurementError("period must be positive")
    errors = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        difference = nearest - edge
        if abs(difference) < period / 2:
            errors.append(difference)
        else:
            errors.append(np.nan)
    return np.array(errors)


def cycles_between(edges, start, stop):
    """Number of edges in the half-open interval (START, STOP]."""
    edges = np.asarray(edges, dtype=float)
    if stop <= start:
        raise MeasurementError("stop must follow start")
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def divide_ratio(fast_edges, slow_edges, start, periods):
    """Fast edges in each of the first PERIODS slow periods after START.

    Every period must hold the same count, which is returned; a divider that
    slips or gives too few slow edges raises.
    """
    fast = np.asarray(fast_edges, dtype=float)
    slow = np.asarray(slow_edges, dtype=float)
    if fast.ndim != 1 or slow.ndim != 1 or not (np.all(np.isfinite(fast)) and np.all(np.isfinite(slow))):
        raise MeasurementError("edges must be finite 1-D arrays")
    if np.any(np.diff(fast) <= 0) or np.any(np.diff(slow) <= 0):
        raise MeasurementError("edge times must increase")
    if periods < 1:
        raise MeasurementError("at least one period is needed")
    slow = slow[slow > start]
    if slow.size < periods + 1:
        raise MeasurementError(f"{slow.size} slow edges after {start:.3g} s, {periods + 1} needed")
    if fast.size == 0 or fast[0] > slow[0]:
        raise MeasurementError("no fast edge before the first slow period")
    counts = [cycles_between(fast, begin, end) for begin, end in zip(slow[:periods], slow[1:periods + 1])]
    if len(set(counts)) != 1:
        raise MeasurementError(f"irregular slow periods: {counts} fast edges")
    return counts[0]


def worst_magnitude(values):
    """The largest magnitude among VALUES, each of which must be finite."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to judge")
    return float(np.max(np.abs(values)))


def correction_sign(offset, vtune_move, kvco):
    """+1 when a tuning move corrects a phase offset, -1 when it adds to it.

    A positive OFFSET is a late feedback edge, which needs the oscillator to
    speed up, so the move times the gain must be positive. A move too small
    to tell (zero) counts as wrong.
    """
    if not all(np.isfinite([offset, vtune_move, kvco])) or offset == 0 or kvco == 0:
        raise MeasurementError("offset, move and gain must be finite and non-zero")
    return 1 if np.sign(offset) * np.sign(vtune_move) * np.sign(kvco) > 0 else -1


def offset_correction_sign(starts, kvco):
    """correction_sign of the move that the offset alone causes, from a late and an early start.

    STARTS holds (offset, vtune move) of two starts whose offsets have opposite
    signs. A start that is not quite in lock moves vtune the same way from
    both, so the move caused by the offset is read from their difference.
    """
    if len(starts) != 2:
        raise MeasurementError("need exactly two starts")
    (offset_a, move_a), (offset_b, move_b) = starts
    if not all(np.isfinite([offset_a, move_a, offset_b, move_b])) or np.sign(offset_a) * np.sign(offset_b) >= 0:
        raise MeasurementError("the two starts need finite moves and offsets of opposite sign")
    return correction_sign(offset_a - offset_b, move_a - move_b, kvco)


def average_power(time, current, supply, start, stop):
    """Mean power drawn from a supply between START and STOP.

    CURRENT is the source's branch current, which ngspice gives as negative
    when the source delivers power.
    """
    time, current = _check(time, current)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError("the window must lie inside the waveform")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two points in the window")
    energy = np.trapezoid(current[inside], time[inside])
    return -energy / (time[inside][-1] - time[inside][0]) * supply
