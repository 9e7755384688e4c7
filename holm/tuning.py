"""Band figures of an oscillator from its tuning curves."""
import math

import numpy as np


class TuningError(ValueError):
    pass


def _curve(band, points):
    """Returns sorted vtune and frequency arrays of one band, or raises TuningError."""
    array = np.asarray(points, dtype=float)
    if array.ndim != 2 or array.shape[1] != 2 or array.shape[0] < 2:
        raise TuningError(f"band {band}: need two or more [vtune, frequency] points")
    if not np.all(np.isfinite(array)):
        raise TuningError(f"band {band}: a point is not finite")
    order = np.argsort(array[:, 0])
    vtune, frequency = array[order, 0], array[order, 1]
    if np.any(np.diff(vtune) <= 0):
        raise TuningError(f"band {band}: repeated tuning voltage")
    if np.any(np.diff(frequency) <= 0):
        raise TuningError(f"band {band}: frequency does not rise with vtune")
    return vtune, frequency


def load_curves(curves):
    """Checks a band -> points mapping and returns {band: (vtune, frequency)}.

    Bands must be 0 to N-1 with none missing, each curve must rise with vtune,
    and each band must lie below the one before it (band 0 is the fastest).
    """
    if not curves:
        raise TuningError("no bands")
    bands = sorted(int(band) for band in curves)
    if bands != list(range(len(bands))):
        raise TuningError(f"bands must run from 0 without a gap, got {bands}")
    table = {band: _curve(band, curves[band] if band in curves else curves[str(band)]) for band in bands}
    for band in bands[1:]:
        if np.median(table[band][1]) >= np.median(table[band - 1][1]):
            raise TuningError(f"band {band} is not below band {band - 1}")
    return table


def _slope(vtune, frequency, point):
    """Slope at POINT of the quadratic through the three samples nearest it."""
    if vtune.size == 2:
        return (frequency[1] - frequency[0]) / (vtune[1] - vtune[0])
    nearest = int(np.argmin(np.abs(vtune - point)))
    first = min(max(nearest - 1, 0), vtune.size - 3)
    x, y = vtune[first:first + 3], frequency[first:first + 3]
    slope = 0.0
    for i in range(3):
        others = [j for j in range(3) if j != i]
        denominator = (x[i] - x[others[0]]) * (x[i] - x[others[1]])
        slope += y[i] * ((point - x[others[0]]) + (point - x[others[1]])) / denominator
    return slope


def coverage(curves):
    """Lowest and highest frequency, smallest overlap and smallest in-band range.

    The overlap of two adjacent bands is a share of the narrower band's range
    and is negative for a gap. The range of a band is a share of its centre.
    """
    table = load_curves(curves)
    last = max(table)
    spans = {band: (frequency[0], frequency[-1]) for band, (_, frequency) in table.items()}

    ranges = [100 * (high - low) / ((high + low) / 2) for low, high in spans.values()]
    overlaps = []
    for band in range(last):
        fast_low, fast_high = spans[band]
        slow_low, slow_high = spans[band + 1]
        narrower = min(fast_high - fast_low, slow_high - slow_low)
        overlaps.append(100 * (slow_high - fast_low) / narrower)
    return {
        "f_low_ghz": float(spans[last][0]),
        "f_high_ghz": float(spans[0][1]),
        "overlap_min_pct": float(min(overlaps)) if overlaps else math.nan,
        "band_range_min_pct": float(min(ranges)),
    }


def lock_point(curves, target_ghz=2.0, vmid=0.85, tap=0.25):
    """The band whose vtune at TARGET_GHZ lies nearest VMID, that vtune and the slope there.

    The slope is read from a local quadratic. Where the band's sweep reaches
    VMID +- TAP, the chord between those taps and its departure from the local
    slope are given too. Raises TuningError when no band reaches the target.
    """
    table = load_curves(curves)
    lock = None
    for band, (vtune, frequency) in table.items():
        if frequency[0] <= target_ghz <= frequency[-1]:
            crossing = float(np.interp(target_ghz, frequency, vtune))
            if lock is None or abs(crossing - vmid) < abs(lock[1] - vmid):
                lock = (band, crossing)
    if lock is None:
        raise TuningError(f"no band reaches {target_ghz} GHz")
    band, crossing = lock
    vtune, frequency = table[band]
    kvco = 1000 * _slope(vtune, frequency, crossing)

    figures = {"lock_band": band, "vtune_lock_v": crossing, "kvco_mhz_v": kvco}
    low, high = vmid - tap, vmid + tap
    if vtune[0] <= low and high <= vtune[-1]:
        chord = 1000 * (np.interp(high, vtune, frequency) - np.interp(low, vtune, frequency)) / (high - low)
        figures["kvco_secant_mhz_v"] = float(chord)
        figures["kvco_flat_pct"] = float(100 * (chord / kvco - 1))
    return figures


def band_figures(curves, target_ghz=2.0, vmid=0.85, tap=0.25):
    """Coverage and lock point together; raises TuningError as either does."""
    figures = coverage(curves)
    figures.update(lock_point(curves, target_ghz, vmid, tap))
    return figures
