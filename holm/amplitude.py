"""Amplitude and tail-code measurements for the amplitude loop bench."""
import numpy as np


def _clean(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def register_target(text):
    """Target amplitude in volts and its register code, from a value such as '0.6'."""
    target = float(text)
    step = (target - 0.40) / 0.05
    if not 0 <= round(step) <= 8 or abs(step - round(step)) > 1e-6:
        raise ValueError(f"target {target} V is not a register value (0.40 to 0.80 V in 50 mV steps)")
    return target, int(round(step))


def bias_cells(vdd, target_code):
    """Supply, bandgap and bias instance lines for a deck, with the target bits on the bias cell."""
    bits = " ".join("vdd" if (target_code >> bit) & 1 else "0" for bit in range(3, -1, -1))
    return [
        f"vdd_source vdd 0 {vdd}",
        "xbandgap vbg iptat_core vdd 0 bandgap",
        f"xbias vbg iptat_core {bits} 0 icp ib_amp ib_div2 ib_c2c ib_out ib_det ib_comp ib_reg "
        "iwin iptat vmid vcal_lo vcal_hi vref_reg vvar2 vvar1 vvar0 ib_reg_dig vdd 0 bias",
    ]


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


def crossing_code(codes, margins):
    """The code at which MARGINS, measured at CODES, pass through zero going up.

    The margins must rise with the code and change sign exactly once. The code
    is interpolated linearly between the two codes either side.
    """
    codes = _clean("codes", codes)
    margins = _clean("margins", margins)
    if codes.size != margins.size or codes.size < 2:
        raise ValueError("codes and margins differ in length or are too short")
    order = np.argsort(codes)
    codes, margins = codes[order], margins[order]
    if np.any(np.diff(codes) == 0):
        raise ValueError("a code is given twice")
    above = margins >= 0
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        raise ValueError("the margin keeps its sign over every code")
    if changes.size > 1 or above[0]:
        raise ValueError("the margin does not rise through zero exactly once")
    index = int(changes[0])
    low, high = margins[index], margins[index + 1]
    return float(codes[index] + (0 - low) / (high - low) * (codes[index + 1] - codes[index]))


def code_steps(codes):
    """The codes of a trace with repeats removed."""
    array = _clean("codes", codes)
    keep = np.append(True, array[1:] != array[:-1])
    return [int(code) for code in array[keep]]


def direction_changes(codes, done, cause):
    """Reversals of the tail code once settled, as the amplitude state machine makes them.

    CODES, DONE and CAUSE are the logic's outputs at each event. Every code step
    sets the direction. After done is first asserted, a step against the
    direction of the step before it is a reversal, and a fail for an unreachable
    window (cause 1) is one more, because the logic reversed there.
    """
    codes = _clean("codes", codes)
    done = _clean("done", done)
    cause = _clean("cause", cause)
    if not codes.size == done.size == cause.size:
        raise ValueError("codes, done and cause differ in length")
    if np.any(codes != np.round(codes)):
        raise ValueError("codes must be whole numbers")
    reversals, direction, settled = 0, 0, False
    for index in range(codes.size):
        if index:
            step = int(np.sign(codes[index] - codes[index - 1]))
            if step:
                if settled and direction and step != direction:
                    reversals += 1
                direction = step
        settled = settled or done[index] == 1
    if np.any(cause == 1):
        reversals += 1
    return reversals


def rising_edges(time, signal, start, stop, hysteresis=0.2):
    """Times of the rising crossings of SIGNAL through its mean between START and STOP.

    A crossing counts once the signal has been below the mean by HYSTERESIS of
    its peak deviation, and is placed at the first sample above HYSTERESIS, so
    that ripple near the mean is not counted twice.
    """
    time = _clean("time", time)
    signal = _clean("signal", signal)
    if time.size != signal.size:
        raise ValueError("time and signal differ in length")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise ValueError("fewer than 8 samples in the window")
    centred = signal[inside] - signal[inside].mean()
    band = hysteresis * np.max(np.abs(centred))
    if band < 1e-6:
        raise ValueError("the signal is flat")
    edges, armed = [], False
    for moment, value in zip(time[inside], centred):
        if value < -band:
            armed = True
        elif armed and value > band:
            edges.append(float(moment))
            armed = False
    return edges


def rising_crossings(time, signal, start, stop, hysteresis=0.2):
    """How many rising crossings rising_edges finds."""
    return len(rising_edges(time, signal, start, stop, hysteresis))


def division_counts(time, tank, divided, start, stop):
    """Tank cycles and divided cycles between the first and last divided edge in START to STOP.

    Counting both over the divided output's own whole cycles keeps a window
    edge from taking a cycle from one count and not the other.
    """
    edges = rising_edges(time, divided, start, stop)
    if len(edges) < 2:
        raise ValueError("fewer than two divided edges in the window")
    return rising_crossings(time, tank, edges[0], edges[-1]), len(edges) - 1


def divides_by_two(tank_cycles, divided_cycles):
    """Whether division_counts' two counts come in two to one, give or take one tank cycle."""
    if divided_cycles < 1 or tank_cycles < 1:
        return False
    return abs(tank_cycles - 2 * divided_cycles) <= 1


def value_range(name, values):
    """Lowest and highest of VALUES, which must be finite."""
    array = _clean(name, values)
    return float(array.min()), float(array.max())


def settled_value(first, middle, last):
    """Where three equally spaced samples of a decaying exponential are heading (Aitken's delta-squared).

    The last sample is returned unchanged unless both steps have one sign and
    the second is the smaller, since only then does the series converge.
    """
    samples = _clean("samples", [first, middle, last])
    step_one, step_two = samples[1] - samples[0], samples[2] - samples[1]
    if step_one == 0 or not 0 < step_two / step_one < 1:
        return float(samples[2])
    return float(samples[2] + step_two ** 2 / (step_one - step_two))
