"""Comparator trip points of the amplitude window, as tank amplitudes."""
import numpy as np

from holm import amplitude


def transfer(time, positive, negative, detector, windows):
    """Tank amplitude and mean detector output in each (start, stop) window.

    DETECTOR is vdet less vrep on the same time points. Returns two arrays,
    amplitudes (differential peak) and detector outputs, one entry a window.
    """
    time = amplitude._clean("time", time)
    detector = amplitude._clean("detector", detector)
    if detector.size != time.size:
        raise ValueError("time and detector differ in length")
    amplitudes, outputs = [], []
    for start, stop in windows:
        amplitudes.append(amplitude.peak_amplitude(time, positive, negative, start, stop))
        inside = (time >= start) & (time <= stop)
        # Mean over time, not over samples, because the step size varies.
        outputs.append(np.trapezoid(detector[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return np.array(amplitudes), np.array(outputs)


def trip(log, name, threshold, rising):
    """Comparator input (V above vrep) at which comparator NAME trips, from a bisection log.

    The log holds the output at both ends of the bracket ("bracket NAME low|high
    VALUE") and the input at both ends of the last interval ("trip NAME low|high
    VALUE"). RISING says whether the output must be above THRESHOLD at the high
    end. A trip outside the bracket, a missing line or a garbled value fails.
    """
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in ("bracket", "trip") and words[1] == name and words[2] in ("low", "high"):
            key = (words[0], words[2])
            if key in found:
                raise ValueError(f"{name}: {words[0]} {words[2]} is given twice")
            try:
                found[key] = float(words[3])
            except ValueError:
                raise ValueError(f"{name}: {words[0]} {words[2]} is not a number: {words[3]!r}") from None
    missing = [" ".join(key) for key in (("bracket", "low"), ("bracket", "high"), ("trip", "low"), ("trip", "high"))
               if key not in found]
    if missing:
        raise ValueError(f"{name}: no {', '.join(missing)} in the log")
    if not all(np.isfinite(value) for value in found.values()):
        raise ValueError(f"{name}: a value in the log is not finite")
    low_above, high_above = found["bracket", "low"] > threshold, found["bracket", "high"] > threshold
    if (low_above, high_above) != (not rising, rising):
        raise ValueError(f"{name}: the trip lies outside the bracket or the output has the wrong sense")
    low, high = found["trip", "low"], found["trip", "high"]
    if not 0 <= high - low < 1e-3:
        raise ValueError(f"{name}: the last interval runs from {low} to {high} V")
    return (low + high) / 2


def nodeset(text, sources):
    """.nodeset lines from a wrnodev file, less the nodes that SOURCES hold.

    KLU aborted the run with a .nodeset on every node, and runs without the
    nodes that sources hold.
    """
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if len(words) != 4 or words[0] != ".ic" or words[2] != "=" or not words[1].startswith("v("):
            raise ValueError(f"not a node voltage: {line!r}")
        value = float(words[3])
        if not np.isfinite(value):
            raise ValueError(f"{words[1]} is not finite")
        if words[1][2:-1] not in sources:
            lines.append(f".nodeset {words[1]}={value:.9g}")
    if not lines:
        raise ValueError("no node voltages")
    return lines


def logged(log, *words):
    """The number after WORDS on the one log line that starts with them."""
    found = [line.split()[len(words)] for line in log.splitlines()
             if line.split()[:len(words)] == list(words) and len(line.split()) == len(words) + 1]
    if len(found) != 1:
        raise ValueError(f"{' '.join(words)} is on {len(found)} lines of the log, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{' '.join(words)} is not a number: {found[0]!r}") from None
    if not np.isfinite(value):
        raise ValueError(f"{' '.join(words)} is not finite")
    return value


def amplitude_at(output, amplitudes, outputs, reach=0.5):
    """The tank amplitude at which the detector gives OUTPUT.

    A quadratic through the measured (amplitude, output) points is inverted. It
    may reach beyond the measured amplitudes by REACH times their span, no more.
    """
    amplitudes = amplitude._clean("amplitudes", amplitudes)
    outputs = amplitude._clean("outputs", outputs)
    if amplitudes.size != outputs.size or amplitudes.size < 3:
        raise ValueError("three or more transfer points are needed")
    if not np.isfinite(output):
        raise ValueError("the detector output must be finite")
    order = np.argsort(amplitudes)
    amplitudes, outputs = amplitudes[order], outputs[order]
    if np.any(np.diff(outputs) <= 0):
        raise ValueError("the detector output must rise with amplitude")
    span = amplitudes[-1] - amplitudes[0]
    low, high = amplitudes[0] - reach * span, amplitudes[-1] + reach * span
    fit = np.polyfit(amplitudes, outputs, min(2, amplitudes.size - 1))
    grid = np.linspace(low, high, 4001)
    values = np.polyval(fit, grid)
    if np.any(np.diff(values) <= 0):
        raise ValueError("the fitted transfer is not monotonic over its reach")
    if not values[0] <= output <= values[-1]:
        raise ValueError(f"detector output {output:.4g} V lies outside the transfer's reach")
    return float(np.interp(output, values, grid))


def percent(value, target):
    """VALUE against TARGET, in percent."""
    return amplitude.error_pct(value, target)
