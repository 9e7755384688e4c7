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


def coverage_margin_mhz(figures, low_ghz=1.95, high_ghz=2.05):
    """How far the bands reach past 1.95 to 2.05 GHz at the nearer end; negative for a gap."""
    return 1e3 * min(figures["f_high_ghz"] - high_ghz, low_ghz - figures["f_low_ghz"])


def lock_point(curves, target_ghz=2.0, vmid=0.85):
    """The band whose vtune at TARGET_GHZ lies nearest VMID, that vtune and the slope there.

    The slope is read from a local quadratic. Raises TuningError when no band
    reaches the target.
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
    return {"lock_band": band, "vtune_lock_v": crossing, "kvco_mhz_v": 1000 * _slope(vtune, frequency, crossing)}


def kvco_flatness(points, low, high, tolerance=0.02):
    """Flatness of the slope of one band over LOW to HIGH volts.

    The ends are the samples nearest LOW and HIGH, which must lie within
    TOLERANCE of them. The local slope is taken at every sample from one end to
    the other from the quadratic through it and its neighbours, and the mean
    slope is the chord between the ends. Returns the mean (MHz/V) and the local
    slope's largest departure from it in percent, with its sign. The sweep must
    reach one sample beyond each end and hold five or more samples between.
    """
    vtune, frequency = _curve("flatness", points)
    first, last = int(np.argmin(np.abs(vtune - low))), int(np.argmin(np.abs(vtune - high)))
    if abs(vtune[first] - low) > tolerance or abs(vtune[last] - high) > tolerance:
        raise TuningError(f"no samples within {tolerance} V of {low} and {high} V")
    if last - first < 4:
        raise TuningError(f"fewer than five samples from {low} to {high} V")
    if first == 0 or last == vtune.size - 1:
        raise TuningError(f"the sweep must reach beyond {low} and {high} V")
    mean = (frequency[last] - frequency[first]) / (vtune[last] - vtune[first])
    slopes = np.array([_slope(vtune[index - 1:index + 2], frequency[index - 1:index + 2], vtune[index])
                       for index in range(first, last + 1)])
    departures = 100 * (slopes / mean - 1)
    worst = departures[np.argmax(np.abs(departures))]
    return {"kvco_mean_mhz_v": float(1000 * mean), "kvco_flat_pct": float(worst)}


def code_steps(amplitudes, floor=0.0):
    """Largest and most negative relative step between adjacent codes, in percent.

    Only steps from a code whose amplitude reaches FLOOR are counted, which
    leaves out the codes at which the oscillator does not start.
    """
    values = np.asarray(amplitudes, dtype=float)
    if values.ndim != 1 or values.size != 64:
        raise TuningError(f"need 64 amplitudes, one a code, got {values.size}")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise TuningError("an amplitude is not a finite positive number")
    counted = np.nonzero(values[:-1] >= max(floor, 1e-12))[0]
    if counted.size == 0:
        raise TuningError(f"no code reaches {floor} V")
    steps = 100 * (values[counted + 1] / values[counted] - 1)
    return {"code_step_max_pct": float(steps.max()), "code_step_min_pct": float(steps.min()),
            "code_step_max_at": int(counted[np.argmax(steps)]), "code_step_min_at": int(counted[np.argmin(steps)])}


def nearest_code(amplitudes, target):
    """The code whose amplitude lies nearest TARGET."""
    values = np.asarray(amplitudes, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise TuningError("no amplitudes to choose from")
    return int(np.argmin(np.abs(values - target)))


def pushing(supply_low, f_low_hz, supply_high, f_high_hz):
    """Frequency change per volt of supply, in MHz/V."""
    if not all(np.isfinite([supply_low, f_low_hz, supply_high, f_high_hz])):
        raise TuningError("a pushing figure is not finite")
    if supply_high <= supply_low:
        raise TuningError("the supply steps must rise")
    return float((f_high_hz - f_low_hz) / (supply_high - supply_low) / 1e6)


def gate_max(devices):
    """Highest gate voltage against any terminal, and the device it was seen on.

    DEVICES maps a device name to (gate waveform, [terminal waveforms]).
    """
    if not devices:
        raise TuningError("no devices to check")
    worst, where = -math.inf, None
    for name, (gate, terminals) in devices.items():
        gate = np.asarray(gate, dtype=float)
        if gate.size == 0 or not terminals:
            raise TuningError(f"{name}: no waveform")
        for terminal in terminals:
            terminal = np.asarray(terminal, dtype=float)
            if terminal.shape != gate.shape or not np.all(np.isfinite(gate - terminal)):
                raise TuningError(f"{name}: waveforms differ in length or are not finite")
            peak = float(np.max(np.abs(gate - terminal)))
            if peak > worst:
                worst, where = peak, name
    return worst, where


def band_figures(curves, target_ghz=2.0, vmid=0.85):
    """Coverage and lock point together; raises TuningError as either does."""
    figures = coverage(curves)
    figures.update(lock_point(curves, target_ghz, vmid))
    return figures
