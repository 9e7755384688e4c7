#!/usr/bin/env python3
import concurrent.futures
import json
import os
import sys
import time as clock

import numpy as np
from scipy import optimize

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from holm import band as holm_band, blocks, measure, spice  # noqa: E402
import loop  # noqa: E402

DESIGN_CROSSOVER = 2.27e6    # the filter's centre over the band-edge lock points
TARGET = 2.0e9
WORKERS = 2
BRACKET = 0.03              # how far outside vcal_lo to vcal_hi the lock point may lie
SETTLED = 5e-4              # frequency change between the halves of a read window
STEP_AGREEMENT = 0.10       # charge in against charge out, as a share of their mean
SETTLED_STEP = 0.02         # vtune's change between the halves of a window, as a share of the step
FREQUENCY_AGREEMENT = 0.005  # the capacitance run's frequency against the target
AC_START = 1e3
AC_STOP = 1e9
AC_POINTS = 20              # a decade
FIT_TOLERANCE = 0.02        # largest error of the fitted impedance, as a share of |Z|
FIT_MARGIN = 10             # the sweep must reach a decade past the zero and the pole


class FilterError(RuntimeError):
    pass


# RUNS
def simulate(job):
    name, body, folder = job
    os.makedirs(folder, exist_ok=True)
    spice.run(name, body, folder=folder)
    return spice.read_table(os.path.join(folder, "waves"))


def run_all(jobs):
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(WORKERS, len(jobs))) as pool:
        return list(pool.map(simulate, jobs))


# LOCK POINT
# The core runs as in the model bench's oscillator runs (tail code, tank
# loads and the filter's share on vtune), with vtune held through 1 kohm at
# vcal_lo, vmid and vcal_hi. Each is read over the same window as the first
# window of the capacitance run.
def tuning_deck(band, vtune, vdd, levels):
    stop = blocks.OSC_START + blocks.OSC_WINDOW
    lines = blocks._oscillator_lines(band, vdd, levels) + [
        f"vtune_source tune_drive 0 {vtune:.6f}",
        "rtune tune_drive vtune 1k",
        f".ic v(tank_p)=1.55 v(tank_n)=1.45 v(vtune)={vtune:.6f}",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"tran {blocks.OSC_STEP} {stop:.5g} 0 {blocks.OSC_STEP}",
        "let tank = v(tank_p) - v(tank_n)",
        "wrdata waves tank v(vtune)",
        ".endc",
    ]
    return "\n".join(lines)


def settled_frequency(time, tank, start, stop):
    """The tank's frequency over [START, STOP], once both halves of the window agree."""
    middle = (start + stop) / 2
    halves = [measure.frequency(time, tank, 0.0, start, middle), measure.frequency(time, tank, 0.0, middle, stop)]
    if abs(halves[1] - halves[0]) > SETTLED * np.mean(halves):
        raise FilterError(f"the tank is still moving: {halves[0] / 1e9:.5f} then {halves[1] / 1e9:.5f} GHz")
    return measure.frequency(time, tank, 0.0, start, stop)


def tuning_point(time, values):
    """(vtune, frequency) over the run's last window."""
    stop = blocks.OSC_START + blocks.OSC_WINDOW
    start = stop - blocks.OSC_WINDOW
    if time[-1] < stop * (1 - 1e-6):
        raise FilterError(f"a tuning run stopped at {time[-1]:.4g} s")
    vtune = measure.window_mean(time, values[:, 1], start, stop)
    return vtune, settled_frequency(time, values[:, 0], start, stop)


def lock_point(points, low, high):
    """vtune at TARGET from the (vtune, frequency) POINTS, inside LOW to HIGH give or take BRACKET."""
    try:
        vlock, kvco = loop.lock_voltage(points, TARGET)
    except loop.BenchError as error:
        raise FilterError(str(error)) from error
    if not low - BRACKET <= vlock <= high + BRACKET:
        raise FilterError(f"the lock point {vlock:.3f} V lies outside {low:.3f} to {high:.3f} V")
    return vlock, kvco


# VTUNE LOAD
def settled_capacitance(time, values, marks):
    """The core's capacitance on vtune, read once vtune holds still over each window.

    The charge pushed in and the charge pulled out must give about the same
    step; on the extracted core at tt they differ by about 4 %.
    """
    first, second, stop = marks
    width = blocks.OSC_WINDOW

    def halves(end):
        return [measure.window_mean(time, values[:, 1], end - width, end - width / 2),
                measure.window_mean(time, values[:, 1], end - width / 2, end)]

    levels = [halves(end) for end in marks]
    before, middle, after = (np.mean(pair) for pair in levels)
    steps = [middle - before, middle - after]
    if min(steps) <= 0 or abs(steps[0] - steps[1]) > STEP_AGREEMENT * np.mean(steps):
        raise FilterError(f"vtune stepped by {1e3 * steps[0]:.3f} and {1e3 * steps[1]:.3f} mV")
    moving = max(abs(pair[1] - pair[0]) for pair in levels)
    if moving > SETTLED_STEP * np.mean(steps):
        raise FilterError(f"vtune still moves by {1e3 * moving:.3f} mV within a window")
    return blocks.vtune_capacitance(time, values, marks)


# FILTER IMPEDANCE
def ac_deck(vlock, load):
    """The filter with LOAD farads beside it on vtune, driven at vlock; writes the admittance into vtune."""
    return "\n".join([
        f"vtest vtune 0 dc {vlock:.6f} ac 1",
        "xfilter vtune 0 filter",
        f"cload vtune 0 {load:.6g}",
        ".control",
        "set num_threads=1",
        f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
        "let admittance = -i(vtest)",
        "let conductance = real(admittance)",
        "let susceptance = imag(admittance)",
        "wrdata waves conductance susceptance",
        ".endc",
    ])


def read_impedance(path):
    """Frequency and complex impedance into vtune from an ac run's waves table."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FilterError(f"unreadable ac table {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 2 * AC_POINTS:
        raise FilterError(f"the ac table {path} holds {data.shape} values, not two pairs of columns over the sweep")
    if not np.all(np.isfinite(data)) or not np.array_equal(data[:, 0], data[:, 2]):
        raise FilterError(f"the ac table {path} is garbled")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FilterError(f"the frequencies in {path} do not rise")
    admittance = data[:, 1] + 1j * data[:, 3]
    if np.any(admittance.imag <= 0):
        raise FilterError(f"the network in {path} is not capacitive at every frequency")
    return frequency, 1 / admittance


def impedance_form(frequency, total, zero, pole):
    """Z = (1 + s/wz) / (s Ct (1 + s/wp))."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (1 + s / (2 * np.pi * zero)) / (s * total * (1 + s / (2 * np.pi * pole)))


def fit_impedance(frequency, impedance):
    """The total capacitance Ct, the zero and the pole (Hz) of the measured impedance.

    The start comes from R1, C1 and C2 read off the ends of the sweep, and the
    fit minimises the error as a share of |Z| at every point.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 2 * AC_POINTS:
        raise FilterError("the impedance needs one value a frequency over the sweep")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))) or np.any(np.diff(frequency) <= 0):
        raise FilterError("the impedance holds a non-finite point or the frequencies do not rise")
    omega = 2 * np.pi * frequency
    admittance = 1 / impedance
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    r1 = 1 / admittance[-1].real if admittance[-1].real > 0 else np.nan
    c1 = total - c2
    if not (total > 0 and 0 < c2 < total and r1 > 0):
        raise FilterError(f"the impedance is not a series R1-C1 beside C2: Ct {total:.3g}, C2 {c2:.3g}, R1 {r1:.3g}")
    start = np.log([total, 1 / (2 * np.pi * r1 * c1), total / (2 * np.pi * r1 * c1 * c2)])

    def residual(logs):
        error = (impedance_form(frequency, *np.exp(logs)) - impedance) / np.abs(impedance)
        return np.concatenate([error.real, error.imag])

    fit = optimize.least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    total, zero, pole = (float(value) for value in np.exp(fit.x))
    worst = float(np.max(np.abs(impedance_form(frequency, total, zero, pole) - impedance) / np.abs(impedance)))
    if not fit.success or worst > FIT_TOLERANCE:
        raise FilterError(f"the impedance departs from the fitted form by {100 * worst:.2f} %")
    if not (frequency[0] * FIT_MARGIN <= zero < pole <= frequency[-1] / FIT_MARGIN):
        raise FilterError(f"zero {zero:.4g} Hz and pole {pole:.4g} Hz do not both lie a decade inside the sweep")
    return total, zero, pole


def network(total, zero, pole):
    """R1, C1 and C2 of the network whose impedance has TOTAL, ZERO and POLE."""
    c2 = total * zero / pole
    c1 = total - c2
    return 1 / (2 * np.pi * zero * c1), c1, c2


# BENCH
def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.run_folder()
    started = clock.time()
    cpu_start = os.times().children_user + os.times().children_system

    # BAND AND LOCK POINT
    levels = holm_band.bias_point(vdd, os.path.join(folder, "bias"))
    band, frequencies = holm_band.lock_band(vdd, folder, run_all, levels=levels)
    tune_levels = [levels["vcal_lo"], levels["vmid"], levels["vcal_hi"]]
    runs = run_all([(f"tune{index}", tuning_deck(band, level, vdd, levels), os.path.join(folder, f"tune{index}"))
                    for index, level in enumerate(tune_levels)])
    points = [tuning_point(*run) for run in runs]
    vlock, kvco = lock_point(points, levels["vcal_lo"], levels["vcal_hi"])

    # VTUNE LOAD
    body, marks = blocks.vtune_capacitance_deck(band, vlock, vdd, levels)
    time, values = simulate(("vtune_cap", body, os.path.join(folder, "vtune_cap")))
    at_lock = settled_frequency(time, values[:, 0], marks[0] - blocks.OSC_WINDOW, marks[0])
    if abs(at_lock - TARGET) > FREQUENCY_AGREEMENT * TARGET:
        raise FilterError(f"the capacitance run sits at {at_lock / 1e9:.4f} GHz, not at the lock point")
    c_var = settled_capacitance(time, values, marks)
    if not 0 < c_var < 20e-12:
        raise FilterError(f"vtune capacitance {c_var:.3g} F is not plausible")

    # FILTER
    load = c_var + blocks.WIRE_VTUNE
    path = os.path.join(folder, "ac")
    os.makedirs(path, exist_ok=True)
    spice.run("ac", ac_deck(vlock, load), folder=path)
    frequency, impedance = read_impedance(os.path.join(path, "waves"))
    total, zero, pole = fit_impedance(frequency, impedance)
    r1, c1, c2 = network(total, zero, pole)
    cpu = (os.times().children_user + os.times().children_system - cpu_start) / 60

    record = {"corner": corner["name"], "band": band, "band_frequencies": frequencies, "levels": levels,
              "tuning": points, "vlock": vlock, "kvco": kvco, "f_at_lock": at_lock, "c_var": c_var,
              "wire": blocks.WIRE_VTUNE, "r1": r1, "c1": c1, "c2": c2, "zero_hz": zero, "pole_hz": pole}
    with open(os.path.join(folder, "filter_result.json"), "w") as handle:
        json.dump(record, handle, indent=1)

    print(f"band = {band}")
    print(f"vtune_lock_v = {vlock:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"vtune_cap_run_ghz = {at_lock / 1e9:.5f}")
    print(f"vtune_cap_pf = {c_var * 1e12:.4f}")
    print(f"vtune_wire_pf = {blocks.WIRE_VTUNE * 1e12:.4f}")
    print(f"c2_cell_pf = {(c2 - load) * 1e12:.4f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    print(f"c1_pf = {c1 * 1e12:.3f}")
    print(f"r1_kohm = {r1 / 1e3:.4f}")
    print(f"zero_mhz = {zero / 1e6:.4f}")
    print(f"pole_mhz = {pole / 1e6:.4f}")
    print(f"zero_per_crossover = {zero / DESIGN_CROSSOVER:.4f}")
    print(f"pole_per_crossover = {pole / DESIGN_CROSSOVER:.4f}")
    print(f"filter_cpu_min = {cpu:.3f}")
    print(f"filter_wall_min = {(clock.time() - started) / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FilterError, blocks.BlockError, holm_band.BandError, measure.MeasurementError,
            spice.SimulationError) as error:
        print(f"filter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
