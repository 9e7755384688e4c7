"""Charge per reference cycle, static offset and charge gain of the phase detector and pump."""
import numpy as np

from holm import measure


class PumpError(RuntimeError):
    pass


def cycle_charges(time, current, starts, period):
    """Charge that CURRENT carries in each window [start, start + PERIOD)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise PumpError("time and current must be one-dimensional and of equal length")
    if not np.all(np.isfinite(current)) or not np.all(np.diff(time) > 0):
        raise PumpError("time must rise and current must be finite")
    if period <= 0:
        raise PumpError("the period must be positive")
    charges = []
    for start in starts:
        stop = start + period
        if start < time[0] or stop > time[-1]:
            raise PumpError(f"window {start:.3e} to {stop:.3e} s lies outside the run")
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(grid, time, current)
        charges.append(float(np.trapezoid(values, grid)))
    return np.array(charges)


def settled_cycles(skews, lead):
    """The cycles that repeat the skew before them, none of the first LEAD.

    The pump's nodes carry charge from one cycle into the next, and the first
    pulse after the operating point meets them at their idle levels.
    """
    skews = np.asarray(skews, dtype=float)
    index = np.arange(skews.size)
    return np.append(False, skews[1:] == skews[:-1]) & (index >= lead)


def offset_ps(charge_into_vtune, icp):
    """Static offset in ps for a cycle's net charge into vtune, positive for net down charge."""
    if not icp > 0:
        raise PumpError("the pump current must be positive")
    return -1e12 * float(charge_into_vtune) / icp


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise PumpError("no finite values to pick from")
    return float(values[np.argmax(np.abs(values))])


def charge_gains(skews, charges, aligned_charge, icp):
    """dQ / (Icp d(skew)) for each skew against the aligned charge at the same vtune.

    A positive skew is the feedback edge late, which gives net up charge.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.shape != charges.shape or skews.size == 0:
        raise PumpError("one charge for each skew is needed")
    if np.any(skews == 0):
        raise PumpError("the aligned case is not a skew to fit")
    if not icp > 0:
        raise PumpError("the pump current must be positive")
    return (charges - aligned_charge) / (icp * skews)


def pulse_widths(time, value, level, edges, window):
    """Width of the one pulse of VALUE that rises within WINDOW after each of EDGES."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    widths = []
    for edge in edges:
        rise = rises[(rises >= edge) & (rises < edge + window)]
        if rise.size != 1:
            raise PumpError(f"not one pulse within {window * 1e12:.0f} ps of the edge at {edge * 1e9:.3f} ns")
        fall = falls[falls > rise[0]]
        if fall.size == 0:
            raise PumpError(f"the pulse at {rise[0] * 1e9:.3f} ns does not end")
        widths.append(fall[0] - rise[0])
    return np.array(widths)


def settle_movement(readings, read):
    """Mean of the last READ readings less the mean of the READ readings before them."""
    values = np.asarray(readings, dtype=float)
    if read < 1 or values.ndim != 1 or values.size < 2 * read:
        raise PumpError(f"{2 * read} readings are needed to see whether the last {read} still move")
    if not np.all(np.isfinite(values)):
        raise PumpError("a reading is not finite")
    return float(np.mean(values[-read:]) - np.mean(values[-2 * read:-read]))


def gain_slope(errors, charges, icp):
    """Least-squares slope of charge against phase error over ICP, and the slope's standard error."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 3:
        raise PumpError("three or more (phase error, charge) pairs are needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise PumpError("a phase error or charge is not finite")
    if not icp > 0:
        raise PumpError("the pump current must be positive")
    spread = np.sum((errors - np.mean(errors)) ** 2)
    if not spread > 0:
        raise PumpError("the phase errors do not differ")
    slope, intercept = np.polyfit(errors, charges, 1)
    residuals = charges - (slope * errors + intercept)
    error = np.sqrt(np.sum(residuals ** 2) / (errors.size - 2) / spread)
    return float(slope / icp), float(error / icp)
