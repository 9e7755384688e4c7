"""The tail code and gain trim that the logic leaves before it closes the loop."""
import math
import os

import numpy as np

from holm import band as holm_band, model, spice, tuning

TARGET_AMPLITUDE = 0.60     # target 4, the target register's reset value
AMPLITUDE_ERROR = 0.12      # the amplitude_error limit, beyond which calibration would raise fail
CODES = 64
WINDOW = 28                 # codes a sweep run
FIRST_TOP = 39              # codes 39 to 12 hold every corner's 0.60 V code seen so far (15 to 36)
CODE_START = 30e-9          # the run's first code starts the tank from its kick
CODE_SETTLE = 6e-9
CODE_DWELL = 4e-9
STEP_FLOOR = 0.35           # lowest target less the 12 % budget
DRIVE_OHMS = 50             # driver of every code bit
EDGE = 100e-12


class OperatingError(RuntimeError):
    pass


# TAIL CODE
# Transients of the core on its bench supply at the lock band and vmid, each
# stepping down WINDOW codes one at a time from its highest code, as the vco
# bench's code sweep does. The amplitude rises with the code (the vco bench's
# tail_step_monotonic row), so a window whose nearest code lies inside it
# holds the nearest code of the whole array. Otherwise the next window up or
# down is run.
def window_codes(top):
    top = min(top, CODES - 1)
    return list(range(top, max(top - WINDOW, -1), -1))


def next_window(amplitudes, target=TARGET_AMPLITUDE):
    """The top code of the next window to sweep, or None once the nearest code is enclosed."""
    codes = sorted(amplitudes)
    if not codes:
        raise OperatingError("no code swept")
    nearest = min(codes, key=lambda code: abs(amplitudes[code] - target))
    if nearest == codes[-1] and amplitudes[nearest] < target and nearest < CODES - 1:
        return codes[-1] + WINDOW
    if nearest == codes[0] and amplitudes[nearest] > target and nearest > 0:
        return codes[0] - 1
    return None


def code_ends(count):
    """The end of each code's dwell in a group of COUNT codes."""
    return [CODE_START + CODE_DWELL + index * (CODE_SETTLE + CODE_DWELL) for index in range(count)]


def code_deck(vdd, band, levels, codes):
    ends = code_ends(len(codes))
    lines = [f"* codes {' '.join(str(code) for code in codes)}"] + holm_band.bench_lines(vdd, band, levels)
    for bit in range(6):
        points = [f"0 {vdd * ((codes[0] >> bit) & 1)}"]
        for end, previous, code in zip(ends, codes, codes[1:]):
            before, after = vdd * ((previous >> bit) & 1), vdd * ((code >> bit) & 1)
            if before != after:
                points += [f"{end:.5g} {before}", f"{end + EDGE:.5g} {after}"]
        lines += [f"vcode{bit} code{bit}_drive 0 pwl({' '.join(points)})",
                  f"rcode{bit} code{bit}_drive code{bit} {DRIVE_OHMS}"]
    return "\n".join(lines + holm_band.transient_lines(ends[-1]))


def code_amplitudes(time, tank, codes):
    """Differential peak amplitude at each of CODES over the end of its dwell; 0 where the tank dies away."""
    time, tank = np.asarray(time, dtype=float), np.asarray(tank, dtype=float)
    ends = code_ends(len(codes))
    if time.size == 0 or time[-1] < ends[-1] * (1 - 1e-6):
        raise OperatingError(f"the code sweep stopped before {ends[-1]:.4g} s")
    amplitudes = {}
    for code, end in zip(codes, ends):
        halves = [(time >= end - CODE_DWELL) & (time < end - CODE_DWELL / 2),
                  (time >= end - CODE_DWELL / 2) & (time <= end)]
        if min(np.count_nonzero(half) for half in halves) < 20:
            raise OperatingError(f"too few points at code {code}")
        first, last = (0.5 * np.ptp(tank[half]) for half in halves)
        # Below the start-up code the tank dies away, slowly near it, so a
        # falling envelope counts as no oscillation.
        if last < 0.95 * first and last < STEP_FLOOR:
            amplitudes[code] = 0.0
        else:
            amplitudes[code] = float(0.5 * np.ptp(tank[halves[0] | halves[1]]))
    return amplitudes


def pick_code(amplitudes, target=TARGET_AMPLITUDE):
    """The code that amplitude calibration would leave at TARGET, from {code: amplitude} over a run of codes.

    The nearest code must lie inside the swept codes, or at an end of the array.
    """
    codes = sorted(amplitudes)
    if not codes or codes != list(range(codes[0], codes[-1] + 1)) or codes[0] < 0 or codes[-1] >= CODES:
        raise OperatingError(f"need amplitudes over a run of codes inside 0 to {CODES - 1}")
    values = np.array([amplitudes[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise OperatingError("an amplitude is not a finite positive number")
    if next_window(amplitudes, target) is not None:
        raise OperatingError(f"codes {codes[0]} to {codes[-1]} do not enclose the code nearest {target} V")
    try:
        code = codes[tuning.nearest_code(values, target)]
    except tuning.TuningError as error:
        raise OperatingError(str(error)) from error
    if abs(amplitudes[code] / target - 1) > AMPLITUDE_ERROR:
        raise OperatingError(f"no code comes within {100 * AMPLITUDE_ERROR:g} % of {target} V "
                             f"(code {code} gives {amplitudes[code]:.3f} V)")
    return code


def tail_code(vdd, band, levels, folder, run_all):
    """The code nearest TARGET_AMPLITUDE at BAND and vmid, and {code: amplitude} of the swept codes.

    RUN_ALL runs (name, deck, folder) jobs; each window's table is read from
    its folder.
    """
    amplitudes = {}
    top = FIRST_TOP
    for index in range(CODES // WINDOW + 1):
        codes = [code for code in window_codes(top) if code not in amplitudes]
        if not codes:
            break
        path = os.path.join(folder, f"codes{index}")
        run_all([(f"codes{index}", code_deck(vdd, band, levels, codes), path)])
        time, values = spice.read_table(os.path.join(path, "waves"))
        amplitudes.update(code_amplitudes(time, values[:, 0], codes))
        top = next_window(amplitudes)
        if top is None:
            break
    return pick_code(amplitudes), amplitudes


# GAIN TRIM
def trim_from_frequencies(f_low, f_high, levels, target=2.0e9):
    """Kvco between vcal_lo and vcal_hi, as the logic counts it, and the trim that the logic picks for TARGET."""
    if not all(math.isfinite(value) for value in (f_low, f_high)):
        raise OperatingError("a calibration frequency is not finite")
    try:
        span = levels["vcal_hi"] - levels["vcal_lo"]
    except KeyError as error:
        raise OperatingError(f"no bias level for {error}") from error
    if not span > 0:
        raise OperatingError(f"vcal_hi lies below vcal_lo: {span:.4g} V")
    kvco = (f_high - f_low) / span
    if not kvco > 0:
        raise OperatingError(f"the frequency falls from vcal_lo to vcal_hi: {f_low:.6g} to {f_high:.6g} Hz")
    return kvco, model.gain_trim(model.lock_gain_estimate(f_low, f_high, span, target))
