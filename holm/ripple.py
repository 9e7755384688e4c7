import math

import numpy as np

from . import measure, spurs

LEAST_POINTS = 16
LEAST_PERIODS = 0.5         # the shortest window that still separates the sine from the drift
COVERED = 0.95              # share of the window that the samples must span


class RippleError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise RippleError("time and value must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise RippleError("the waveform holds a non-finite point")
    if time.size > 1 and np.any(np.diff(time) <= 0):
        raise RippleError("time must increase")
    return time, value


def boxcar(time, value, length):
    """VALUE averaged over LENGTH (s) on a uniform grid, at each average's centre.

    A boxcar of one reference period takes out the reference and every
    harmonic of it, and passes a line unchanged.
    """
    time, value = _checked(time, value)
    if time.size < LEAST_POINTS:
        raise RippleError(f"{time.size} points, fewer than {LEAST_POINTS}")
    step = float(np.median(np.diff(time)))
    count = int(round(length / step))
    if count < 2 or length > time[-1] - time[0]:
        raise RippleError("the average must span two or more samples and lie inside the waveform")
    step = length / count
    grid = np.arange(time[0], time[-1] + 0.5 * step, step)
    grid = grid[grid <= time[-1]]
    sums = np.concatenate([[0.0], np.cumsum(np.interp(grid, time, value))])
    averaged = (sums[count:] - sums[:-count]) / count
    return grid[:averaged.size] + 0.5 * (count - 1) * step, averaged


def sine_fit(time, value, frequency, start=None, stop=None, average=None):
    """Components of VALUE at FREQUENCY over [START, STOP], by least squares.

    The fit is value = offset + drift t + in_phase sin(w t) + quadrature cos(w t),
    with t from the ripple's own zero, so in_phase is positive when VALUE
    follows a sine that starts rising at t = 0. The drift takes up what is
    left of the settling. With AVERAGE (s), VALUE is first averaged over that
    length and the sine's loss in the average is divided out. Returns
    in_phase, quadrature, peak, offset and drift.
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise RippleError("the ripple frequency must be finite and positive")
    time, value = _checked(time, value)
    gain = 1.0
    if average:
        time, value = boxcar(time, value, average)
        gain = np.sinc(frequency * average)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    span = stop - start
    if not span * frequency >= LEAST_PERIODS * (1 - 1e-6):
        raise RippleError(f"the window holds {span * frequency:.3g} periods, fewer than {LEAST_PERIODS}")
    inside = (time >= start) & (time <= stop)
    time, value = time[inside], value[inside]
    if time.size < LEAST_POINTS:
        raise RippleError(f"{time.size} points in the window, fewer than {LEAST_POINTS}")
    if time[-1] - time[0] < COVERED * span:
        raise RippleError(f"the waveform covers {time[0]:.4g} to {time[-1]:.4g} s of {start:.4g} to {stop:.4g} s")

    # CENTRED COLUMNS
    centre = 0.5 * (start + stop)
    angle = 2 * math.pi * frequency * time
    columns = np.column_stack([np.ones_like(time), (time - centre) / span, np.sin(angle), np.cos(angle)])
    solution, _, rank, _ = np.linalg.lstsq(columns, value, rcond=None)
    if rank < 4:
        raise RippleError("the window cannot separate the sine from offset and drift")
    offset, slope, in_phase, quadrature = solution
    in_phase, quadrature = in_phase / gain, quadrature / gain
    return {
        "in_phase": float(in_phase),
        "quadrature": float(quadrature),
        "peak": float(math.hypot(in_phase, quadrature)),
        "offset": float(offset - slope * centre / span),
        "drift": float(slope / span),
    }


def cycle_frequency(time, value, level=0.0):
    """Frequency of each whole cycle, between crossings of one direction, at the cycle's middle.

    Rising and falling crossings both start a cycle, so a tank gives two
    estimates a period and any difference of its two half periods cancels.
    """
    edges = measure.crossings(time, value, level, "both")
    if edges.size < 3:
        raise RippleError("fewer than three crossings")
    periods = edges[2:] - edges[:-2]
    return 0.5 * (edges[2:] + edges[:-2]), 1.0 / periods


def deviation(time, value, frequency, start=None, stop=None, level=0.0, average=None):
    """Frequency deviation of a carrier at the ripple FREQUENCY, fitted to its cycle frequencies.

    Returns sine_fit's figures in Hz (AVERAGE as there); peak is the peak
    deviation and offset the carrier's frequency at t = 0.
    """
    try:
        middle, cycle = cycle_frequency(time, value, level)
    except measure.MeasurementError as error:
        raise RippleError(str(error)) from error
    return sine_fit(middle, cycle, frequency, start, stop, average)


def tank_spur_dbc(deviation_hz, modulation_hz):
    """Sideband of the tank's own frequency modulation, before any loop suppression."""
    try:
        return spurs.spur_dbc(spurs.fm_beta(deviation_hz, modulation_hz))
    except spurs.SpurError as error:
        raise RippleError(str(error)) from error
