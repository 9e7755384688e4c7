#!/usr/bin/env python3
import concurrent.futures
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from holm import measure, spice, tuning

VMID = 0.85
FLAT_SPAN = 0.30
TARGET_AMPLITUDE = 0.6   # target 4, the reset target
TOP_AMPLITUDE = 0.83     # target 8 and the window's upper edge
STEP_FLOOR = 0.35        # lowest target less the 12 % budget; steps below it are not counted
COARSE = [0.40, 0.55, 0.70, 0.85, 1.00, 1.15, 1.30]
FINE = [round(0.50 + 0.05 * index, 2) for index in range(15)]
STEP = 10e-12            # 1/50 of a 2 GHz cycle
START = 40e-9
SETTLE = 15e-9
DWELL = 5e-9
EDGE = 100e-12
VOSC = 1.50
PUSH = 0.05
SOURCE_OHMS = 50         # driver of every band and code bit
TUNE_OHMS = 1e3
FILTER_CAP = 2e-12       # the loop filter's own share of C2, bench side
TANK_LOAD = 90e-15       # div2 (18 fF), outbuf (43 fF) and peakdet inputs with wiring, per side
SWEEP_CODE = 32
CODE_SETTLE = 6e-9
CODE_DWELL = 4e-9
CODE_GROUPS = 4
INJECT_AMPS = 10e-6
INJECT_WIDTH = 10e-9
WORKERS = int(os.environ.get("VCO_WORKERS", "4"))


# SUPPLY AND BIAS
# The bandgap and bias cells are solved once for their operating point at the
# corner, and every transient holds vvar2 to vvar0 at those levels. Carried
# through the transients they tripled the run time.
def bias_lines(vdd):
    lines = [
        f"vdd vdd 0 {vdd}",
        "xbandgap vbg iptat vdd 0 bandgap",
        "xbias vbg iptat target3 target2 target1 target0 ref_fast icp ib_amp ib_div2 ib_c2c ib_out ib_det ib_comp "
        "ib_reg iwin iptat_out vmid vcal_lo vcal_hi vref_reg vvar2 vvar1 vvar0 ib_reg_dig vdd 0 bias",
    ]
    # target 4 (0.6 V) and ref_fast low
    for name, level in (("target3", 0), ("target2", 1), ("target1", 0), ("target0", 0), ("ref_fast", 0)):
        lines.append(f"v{name} {name} 0 {level * vdd}")
    # Unused bias outputs end in diode-connected nfets, as at their consumers.
    for port in ("icp", "ib_amp", "ib_div2", "ib_c2c", "ib_out", "ib_det", "ib_comp", "ib_reg", "iwin", "iptat_out",
                 "ib_reg_dig"):
        lines.append(f"xload_{port} {port} {port} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 "
                     "ad=0.58 as=0.58 pd=4.58 ps=4.58")
    return lines


def bias_point():
    """vvar0 to vvar2 and vmid from the operating point of the bandgap and bias cells."""
    folder = os.path.join(spice.run_folder(), "bias")
    os.makedirs(folder, exist_ok=True)
    table = os.path.join(folder, "bias.txt")
    lines = bias_lines(spice.corner()["vdd"]) + [
        ".control", "set num_threads=1", "op",
        f"echo $&v(vvar0) $&v(vvar1) $&v(vvar2) $&v(vmid) > {table}", ".endc"]
    spice.run("bias", "\n".join(lines), folder=folder)
    values = np.loadtxt(table, ndmin=1)
    if values.size != 4 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"garbled bias table {table}")
    return dict(zip(("vvar0", "vvar1", "vvar2", "vmid"), (float(value) for value in values)))


BIAS = {}


def supply_lines(corner, vosc):
    lines = [f"vsupply supply 0 {vosc}", "rsupply supply vosc 0.5", "cdecouple vosc 0 1n"]
    lines += [f"v{name} {name} 0 {BIAS[name]:.6f}" for name in ("vvar0", "vvar1", "vvar2")]
    return lines, corner["vdd"]


# STIMULUS
def bit_lines(name, levels, vdd):
    """A bit source through SOURCE_OHMS; LEVELS is [(time, 0 or 1)] with 100 ps edges."""
    points = [f"0 {levels[0][1] * vdd}"]
    for (time, value), (_, previous) in zip(levels[1:], levels[:-1]):
        if value != previous:
            points.append(f"{time:.5g} {previous * vdd}")
            points.append(f"{time + EDGE:.5g} {value * vdd}")
    return [f"v{name} {name}_drive 0 pwl({' '.join(points)})",
            f"r{name} {name}_drive {name} {SOURCE_OHMS}"]


def steps(levels, start, settle, dwell):
    """PWL points that hold each of LEVELS for SETTLE + DWELL, the first one from 0 to START + DWELL."""
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        change = start + dwell + (index - 1) * (settle + dwell)
        points += [f"{change:.5g} {levels[index - 1]}", f"{change + 1e-9:.5g} {levels[index]}"]
    return " ".join(points), start + dwell + (len(levels) - 1) * (settle + dwell)


def deck(band, codes, tune_lines, stop, probes=(), vosc=VOSC, initial=None):
    """CODES is [(time, code)], PROBES more vectors to write, INITIAL more node voltages for the operating point."""
    corner = spice.corner()
    lines, vdd = supply_lines(corner, vosc)
    start = {"tank_p": vosc + 0.05, "tank_n": vosc - 0.05}
    start.update(initial or {})
    lines += [
        f".include {os.path.join(spice.ROOT, 'netlist', 'coil.spice')}",
        "xcoil tank_p tank_n vosc coil",
        f"cload_p tank_p 0 {TANK_LOAD}",
        f"cload_n tank_n 0 {TANK_LOAD}",
        f"cfilter vtune 0 {FILTER_CAP}",
    ]
    lines += tune_lines
    for bit in range(3):
        lines += bit_lines(f"band{bit}", [(0, (band >> bit) & 1)], vdd)
    for bit in range(6):
        lines += bit_lines(f"code{bit}", [(time, (code >> bit) & 1) for time, code in codes], vdd)
    lines += [
        "xcore tank_p tank_n vosc vtune band2 band1 band0 code5 code4 code3 code2 code1 code0 vvar2 vvar1 vvar0 0 vco_core",
        ".ic " + " ".join(f"v({node})={level}" for node, level in start.items()),
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"tran {STEP} {stop} 0 {STEP}",
        "wrdata waves v(tank_p) v(tank_n) v(vtune) i(vsupply) " + " ".join(probes),
        ".endc",
    ]
    return "\n".join(lines)


def simulate(name, text):
    folder = os.path.join(spice.run_folder(), name)
    os.makedirs(folder, exist_ok=True)
    body = text.replace("wrdata waves", f"wrdata {os.path.join(folder, 'waves.txt')}")
    spice.run(name, body, folder=folder)
    return spice.read_table(os.path.join(folder, "waves.txt"))


def window(time, values, start, stop):
    """Frequency, amplitude, vtune and vosc power over [START, STOP]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 50:
        raise measure.MeasurementError(f"too few points in {start:.3g} to {stop:.3g} s")
    difference = values[:, 0] - values[:, 1]
    swing = difference[inside]
    power = -np.trapezoid(values[inside, 3], time[inside]) / (time[inside][-1] - time[inside][0]) * VOSC
    return {
        "f_hz": measure.frequency(time, difference, 0.0, start, stop),
        "amplitude_v": 0.5 * (swing.max() - swing.min()),
        "vtune_v": float(np.mean(values[inside, 2])),
        "power_mw": 1e3 * power,
    }


def tune_sweep(name, band, code, levels):
    """One transient through LEVELS of vtune; returns [[vtune, f_ghz], ...] and the windows."""
    points, stop = steps(levels, START, SETTLE, DWELL)
    tune = [f"vtune_source tune_drive 0 pwl({points})", f"rtune tune_drive vtune {TUNE_OHMS}"]
    time, values = simulate(name, deck(band, [(0, code)], tune, stop))
    results = []
    for index in range(len(levels)):
        end = START + DWELL + index * (SETTLE + DWELL)
        results.append(window(time, values, end - DWELL, end))
    return [[result["vtune_v"], result["f_hz"] / 1e9] for result in results], results


# CODE SWEEP
# Four transients of 16 codes each at the lock point, each stepping down from
# its highest code. The amplitude settles within a few cycles of a code step
# on the stiff bench supply, but grows slowly from rest at the lowest codes.
def code_group(group, band, vtune):
    codes = list(range(16 * group + 15, 16 * group - 1, -1))
    changes = [START + CODE_DWELL + index * (CODE_SETTLE + CODE_DWELL) for index in range(len(codes) - 1)]
    stop = changes[-1] + CODE_SETTLE + CODE_DWELL
    tune = [f"vtune_source tune_drive 0 {vtune}", f"rtune tune_drive vtune {TUNE_OHMS}"]
    text = deck(band, [(0, codes[0])] + list(zip(changes, codes[1:])), tune, stop)
    time, values = simulate(f"codes{group}", text)
    difference = values[:, 0] - values[:, 1]
    results = {}
    for code, end in zip(codes, changes + [stop]):
        halves = [(time >= end - CODE_DWELL) & (time < end - CODE_DWELL / 2), (time >= end - CODE_DWELL / 2) & (time <= end)]
        first, last = (0.5 * (np.ptp(difference[half])) for half in halves)
        # Below the start-up code the tank dies away, slowly near it, so a
        # falling envelope counts as no oscillation.
        if last < 0.95 * first and last < STEP_FLOOR:
            results[code] = {"amplitude_v": 0.0, "f_hz": float("nan")}
            continue
        inside = halves[0] | halves[1]
        results[code] = {"amplitude_v": 0.5 * np.ptp(difference[inside]),
                         "f_hz": measure.frequency(time, difference, 0.0, end - CODE_DWELL, end)}
    return results


# PUSHING
def pushing_run(band, code, vtune, vosc):
    tune = [f"vtune_source tune_drive 0 {vtune}", f"rtune tune_drive vtune {TUNE_OHMS}"]
    stop = START + SETTLE + DWELL
    time, values = simulate(f"vosc_{vosc:.2f}", deck(band, [(0, code)], tune, stop, vosc=vosc))
    return window(time, values, stop - DWELL, stop)["f_hz"]


# GATE VOLTAGES
# Band 0 leaves every bank switch off with its plates swinging, and code 63
# gives the largest amplitude. A second run holds the largest target (0.8 V
# and the window's upper edge) at the lock band. vtune steps from 0.40 to 1.30 V.
SECTIONS = [f"gate{section}_{side}" for section in range(3) for side in "pn"]
PLATES = [f"bank{bit}_{side}" for bit in range(3) for side in "pn"]


def gate_run(name, band, code):
    points, stop = steps([0.40, 1.30], START, SETTLE, DWELL)
    tune = [f"vtune_source tune_drive 0 pwl({points})", f"rtune tune_drive vtune {TUNE_OHMS}"]
    probes = [f"v(xcore.{node})" for node in SECTIONS + PLATES]
    time, values = simulate(name, deck(band, [(0, code)], tune, stop, probes=probes))
    inside = time >= START - DWELL
    vtune, bulk = values[inside, 2], np.zeros(np.count_nonzero(inside))
    devices = {}
    for index, node in enumerate(SECTIONS):
        devices[f"varactor {node}"] = (values[inside, 4 + index], [vtune, bulk])
    for index, node in enumerate(PLATES):
        # an off switch holds its gate at 0 V
        devices[f"bank switch {node}"] = (bulk, [values[inside, 4 + len(SECTIONS) + index]])
    amplitude = window(time, values, stop - DWELL, stop)["amplitude_v"]
    return tuning.gate_max(devices), amplitude


# VTUNE CAPACITANCE
# vtune is held through 1 Mohm, a known charge is pushed in and then pulled
# out by current pulses, and the core's share is the charge over the mean of
# the two voltage steps less the bench's filter capacitor. Each pulse lasts
# 20 oscillator cycles, far below the loop bandwidth in effect, and the
# opposite pulses cancel the slow leak through the holding resistor.
def vtune_capacitance(band, code, vtune):
    pulse_one = START + DWELL
    pulse_two = pulse_one + INJECT_WIDTH + EDGE + SETTLE + DWELL
    stop = pulse_two + INJECT_WIDTH + EDGE + SETTLE + DWELL
    points = ["0 0"]
    for start, sign in ((pulse_one, 1), (pulse_two, -1)):
        level = sign * INJECT_AMPS
        points += [f"{start:.5g} 0", f"{start + EDGE:.5g} {level}",
                   f"{start + INJECT_WIDTH:.5g} {level}", f"{start + INJECT_WIDTH + EDGE:.5g} 0"]
    charge = INJECT_AMPS * INJECT_WIDTH
    tune = [f"vtune_source tune_drive 0 {vtune}", "rtune tune_drive vtune 1meg",
            f"iinject 0 vtune pwl({' '.join(points)})"]
    time, values = simulate("vtune_cap", deck(band, [(0, code)], tune, stop, initial={"vtune": vtune}))

    def mean(start, stop_time):
        inside = (time >= start) & (time <= stop_time)
        if np.count_nonzero(inside) < 50:
            raise measure.MeasurementError("too few points in a vtune window")
        return float(np.mean(values[inside, 2]))

    before = mean(pulse_one - DWELL, pulse_one)
    middle = mean(pulse_two - DWELL, pulse_two)
    after = mean(stop - DWELL, stop)
    changes = [middle - before, middle - after]
    if min(changes) <= 0:
        raise measure.MeasurementError(f"vtune did not step with the injected charge: {changes}")
    return charge / np.mean(changes) - FILTER_CAP


# CORE ALONE
# Coverage of the drawn core with its coil, every band at code 32 over the
# tuning window, for the core's own configuration.
def core_coverage():
    BIAS.update(bias_point())
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sweeps = list(pool.map(lambda band: tune_sweep(f"band{band}", band, SWEEP_CODE, COARSE), range(8)))
    curves = {band: curve for band, (curve, _) in enumerate(sweeps)}
    for band in sorted(curves):
        text = " ".join(f"{vtune:.3f}:{frequency:.4f}" for vtune, frequency in curves[band])
        print(f"# band {band}: {text}")
    figures = tuning.coverage(curves)
    print(f"f_low_ghz = {figures['f_low_ghz']:.5g}")
    print(f"f_high_ghz = {figures['f_high_ghz']:.5g}")
    print(f"coverage_margin_mhz = {tuning.coverage_margin_mhz(figures):.4g}")


def main():
    BIAS.update(bias_point())
    for name in ("vvar0", "vvar1", "vvar2", "vmid"):
        print(f"{name}_v = {BIAS[name]:.4g}")

    # BANDS
    # Every band runs at code 32; the code moves the frequency by well under
    # 1 MHz, so coverage and the lock band do not depend on it.
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        gates = pool.submit(gate_run, "gates", 0, 63)
        sweeps = dict(zip(range(8), pool.map(lambda band: tune_sweep(f"band{band}", band, SWEEP_CODE, COARSE), range(8))))
    curves = {band: curve for band, (curve, _) in sweeps.items()}
    with open(os.path.join(spice.run_folder(), "vco_curves.json"), "w") as handle:
        json.dump({str(band): curves[band] for band in sorted(curves)}, handle, indent=1)
    for band in sorted(curves):
        text = " ".join(f"{vtune:.3f}:{frequency:.4f}" for vtune, frequency in curves[band])
        print(f"# band {band}: {text}")

    # Coverage is printed before the lock point is sought, so that its rows
    # are judged even when no band reaches the target.
    for name, value in tuning.coverage(curves).items():
        print(f"{name} = {value:.5g}")
    (worst, device), amplitude = gates.result()
    print(f"gate_max_v = {worst:.4g}")
    print(f"# gate_max_v on {device}, code 63 at band 0, {amplitude:.3f} V differential peak")
    lock = tuning.lock_point(curves, vmid=VMID)
    band, vtune = lock["lock_band"], lock["vtune_lock_v"]
    print(f"lock_band = {band}")

    # CODES AT THE LOCK POINT
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sweep = {}
        for results in pool.map(lambda group: code_group(group, band, vtune), range(CODE_GROUPS)):
            sweep.update(results)
    amplitudes = [sweep[code]["amplitude_v"] for code in range(64)]
    print(f"# amplitude by code, band {band} at {vtune:.3f} V (V): "
          + " ".join(f"{code}:{value:.4f}" for code, value in enumerate(amplitudes)))
    for name, value in tuning.code_steps(amplitudes, STEP_FLOOR).items():
        print(f"{name} = {value:.4g}")
    print(f"amplitude_code0_v = {amplitudes[0]:.4g}")
    print(f"amplitude_code63_v = {amplitudes[63]:.4g}")
    code = tuning.nearest_code(amplitudes, TARGET_AMPLITUDE)
    near = [sweep[index]["f_hz"] for index in range(max(code - 4, 0), min(code + 5, 64))]
    if not np.all(np.isfinite(near)):
        raise measure.MeasurementError(f"the tank does not run at every code near {code}")
    print(f"code = {code}")
    print(f"code_step_mhz = {np.max(np.abs(np.diff(near))) / 1e6:.3g}")
    top_code = tuning.nearest_code(amplitudes, TOP_AMPLITUDE)

    # LOCK POINT
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        fine = pool.submit(tune_sweep, "fine", band, code, FINE)
        low = pool.submit(pushing_run, band, code, vtune, VOSC - PUSH)
        high = pool.submit(pushing_run, band, code, vtune, VOSC + PUSH)
        capacitance = pool.submit(vtune_capacitance, band, code, vtune)
        gates_top = pool.submit(gate_run, "gates_top", band, top_code)
        fine_curve, fine_windows = fine.result()

    (worst, device), amplitude = gates_top.result()
    print(f"gate_max_top_v = {worst:.4g}")
    print(f"# gate_max_top_v on {device}, code {top_code} at band {band}, {amplitude:.3f} V differential peak")
    lock = tuning.lock_point({0: fine_curve}, vmid=VMID)
    flatness = tuning.kvco_flatness(fine_curve, VMID - FLAT_SPAN, VMID + FLAT_SPAN)
    here = fine_windows[int(np.argmin([abs(level - lock["vtune_lock_v"]) for level in FINE]))]
    print(f"# band {band} fine: " + " ".join(f"{v:.3f}:{f:.5f}" for v, f in fine_curve))
    print(f"vtune_lock_v = {lock['vtune_lock_v']:.4g}")
    print(f"kvco_mhz_v = {lock['kvco_mhz_v']:.4g}")
    print(f"kvco_mean_mhz_v = {flatness['kvco_mean_mhz_v']:.4g}")
    print(f"kvco_flat_pct = {flatness['kvco_flat_pct']:.3g}")
    print(f"pushing_vosc_mhz_v = {tuning.pushing(VOSC - PUSH, low.result(), VOSC + PUSH, high.result()):.3g}")
    print(f"vtune_cap_pf = {capacitance.result() * 1e12:.4g}")
    print(f"amplitude_v = {here['amplitude_v']:.4g}")
    print(f"power_mw = {here['power_mw']:.4g}")


if __name__ == "__main__":
    try:
        core_coverage() if sys.argv[1:] == ["coverage"] else main()
    except (spice.SimulationError, measure.MeasurementError, tuning.TuningError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
