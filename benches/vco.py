#!/usr/bin/env python3
import concurrent.futures
import json
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from holm import measure, spice, tuning

VMID = 0.85
POINTS = [0.40, 0.50, 0.60, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00, 1.10, 1.20, 1.30]
CODE = 32
STEP = 10e-12          # 1/50 of a 2 GHz cycle
START = 50e-9
SETTLE = 8e-9
DWELL = 6e-9
EDGE = 100e-12
SOURCE_OHMS = 50       # driver of every band and code bit
TUNE_OHMS = 1e3
FILTER_CAP = 2e-12     # the loop filter's own share of C2, bench side
TANK_LOAD = 90e-15     # div2 (18 fF), outbuf (43 fF) and peakdet inputs with wiring, per side
LOCK_START = 200e-9     # the regulator needs up to 180 ns (ss) to settle from the start-up load step
CODE_SETTLE = 40e-9
INJECT_AMPS = 10e-6
INJECT_WIDTH = 10e-9
WORKERS = int(os.environ.get("VCO_WORKERS", "4"))


# SUPPLY
def with_regulator():
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not os.path.isfile(netlist):
        return False
    text = open(netlist).read().lower()
    return all(re.search(rf"^\.subckt {cell}\s", text, re.M) for cell in ("regulator", "bias", "bandgap"))


def supply_lines(corner):
    """Bench lines that power vosc, and the voltage whose source current gives the power."""
    if not with_regulator():
        # The regulator is not in the netlist, so vosc comes from a stiff
        # bench supply and the power figure is vosc power.
        return ["vsupply supply 0 1.5", "rsupply supply vosc 0.5", "cdecouple vosc 0 1n",
                "vvar2 vvar2 0 0.85", "vvar1 vvar1 0 0.85", "vvar0 vvar0 0 0.85"], 1.5
    vdd = corner["vdd"]
    lines = [
        f"vsupply supply 0 {vdd}",
        "rsupply supply vdd_osc 0.05",
        f"vdd_rest vdd_rest 0 {vdd}",
        "rdd_rest vdd_rest vdd 0.05",
        "xbandgap vbg iptat vdd 0 bandgap",
        "xbias vbg iptat target3 target2 target1 target0 ref_fast icp ib_amp ib_div2 ib_c2c ib_out ib_det ib_comp "
        "ib_reg iwin iptat_out vmid vcal_lo vcal_hi vref_reg vvar2 vvar1 vvar0 ib_reg_dig vdd 0 bias",
        "xregulator vref_reg ib_reg vosc vdd_osc 0 regulator",
    ]
    # target 4 (0.6 V) and ref_fast low
    for name, level in (("target3", 0), ("target2", 1), ("target1", 0), ("target0", 0), ("ref_fast", 0)):
        lines += [f"v{name} {name}_drive 0 {level * vdd}", f"r{name} {name}_drive {name} {SOURCE_OHMS}"]
    # Unused bias outputs end in diode-connected nfets, as at their consumers.
    for port in ("icp", "ib_amp", "ib_div2", "ib_c2c", "ib_out", "ib_det", "ib_comp", "iwin", "iptat_out", "ib_reg_dig"):
        lines.append(f"xload_{port} {port} {port} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 "
                     "ad=0.58 as=0.58 pd=4.58 ps=4.58")
    return lines, vdd


# STIMULUS
def bit_lines(name, levels, vdd):
    """A bit source through SOURCE_OHMS; LEVELS is [(time, 0 or 1)] with 100 ps edges."""
    points = [f"0 {levels[0][1] * vdd}"]
    for (time, value), (_, previous) in zip(levels[1:], levels[:-1]):
        if value != previous:
            points.append(f"{time:.4g} {previous * vdd}")
            points.append(f"{time + EDGE:.4g} {value * vdd}")
    return [f"v{name} {name}_drive 0 pwl({' '.join(points)})",
            f"r{name} {name}_drive {name} {SOURCE_OHMS}"]


def deck(band, codes, tune_lines, stop, initial=None):
    """CODES is [(time, code)], INITIAL more node voltages for the operating point."""
    corner = spice.corner()
    lines, vdd = supply_lines(corner)
    start = {"tank_p": 1.55, "tank_n": 1.45}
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
        "wrdata waves v(tank_p) v(tank_n) v(vtune) i(vsupply)",
        ".endc",
    ]
    return "\n".join(lines), vdd


def simulate(name, text):
    folder = os.path.join(spice.run_folder(), name)
    os.makedirs(folder, exist_ok=True)
    body = text.replace("wrdata waves", f"wrdata {os.path.join(folder, 'waves.txt')}")
    spice.run(name, body, folder=folder)
    time, values = spice.read_table(os.path.join(folder, "waves.txt"))
    return time, values


def window(time, values, start, stop, supply):
    """Frequency, amplitude, vtune and supply power over [START, STOP]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 50:
        raise measure.MeasurementError(f"too few points in {start:.3g} to {stop:.3g} s")
    difference = values[:, 0] - values[:, 1]
    frequency = measure.frequency(time, difference, 0.0, start, stop)
    swing = difference[inside]
    power = -np.trapezoid(values[inside, 3], time[inside]) / (time[inside][-1] - time[inside][0]) * supply
    return {
        "f_ghz": frequency / 1e9,
        "amplitude_v": 0.5 * (swing.max() - swing.min()),
        "vtune_v": float(np.mean(values[inside, 2])),
        "power_mw": 1e3 * power,
    }


# TUNING SWEEP
def sweep(band):
    dwell = SETTLE + DWELL
    points = ["0 {0}".format(POINTS[0])]
    for index, level in enumerate(POINTS[1:], start=1):
        change = START + DWELL + (index - 1) * dwell
        points += [f"{change:.4g} {POINTS[index - 1]}", f"{change + 1e-9:.4g} {level}"]
    stop = START + DWELL + (len(POINTS) - 1) * dwell
    tune = [f"vtune_source tune_drive 0 pwl({' '.join(points)})",
            f"rtune tune_drive vtune {TUNE_OHMS}"]
    text, supply = deck(band, [(0, CODE)], tune, stop)
    time, values = simulate(f"band{band}", text)
    curve = []
    for index in range(len(POINTS)):
        end = START + DWELL + index * dwell
        result = window(time, values, end - DWELL, end, supply)
        curve.append([result["vtune_v"], result["f_ghz"]])
    return band, curve


# CODE STEPS AT THE LOCK POINT
CODE_STEPS = [CODE, CODE + 1, 63, 0]


def code_steps(band, vtune):
    dwell = CODE_SETTLE + DWELL
    changes = [LOCK_START + DWELL + index * dwell for index in range(len(CODE_STEPS) - 1)]
    codes = [(0, CODE_STEPS[0])] + list(zip(changes, CODE_STEPS[1:]))
    stop = changes[-1] + dwell
    tune = [f"vtune_source tune_drive 0 {vtune}", f"rtune tune_drive vtune {TUNE_OHMS}"]
    text, supply = deck(band, codes, tune, stop)
    time, values = simulate("codes", text)
    results = {}
    for code, end in zip(CODE_STEPS, changes + [stop]):
        if code == 0:
            inside = (time >= end - DWELL) & (time <= end)
            swing = values[inside, 0] - values[inside, 1]
            results[code] = {"amplitude_v": 0.5 * (swing.max() - swing.min())}
        else:
            results[code] = window(time, values, end - DWELL, end, supply)
    return results


# VTUNE CAPACITANCE
# vtune is held through 1 Mohm, a known charge is pushed in and then pulled
# out by current pulses, and the core's share is the charge over the mean of
# the two voltage steps less the bench's filter capacitor. Each pulse lasts
# 20 oscillator cycles, far below the loop bandwidth in effect, and the
# opposite pulses cancel the slow leak through the holding resistor.
def vtune_capacitance(band, vtune):
    pulse_one = LOCK_START + DWELL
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
    text, _ = deck(band, [(0, CODE)], tune, stop, initial={"vtune": vtune})
    time, values = simulate("vtune_cap", text)

    def mean(start, stop_time):
        inside = (time >= start) & (time <= stop_time)
        if np.count_nonzero(inside) < 50:
            raise measure.MeasurementError("too few points in a vtune window")
        return float(np.mean(values[inside, 2]))

    before = mean(pulse_one - DWELL, pulse_one)
    middle = mean(pulse_two - DWELL, pulse_two)
    after = mean(stop - DWELL, stop)
    steps = [middle - before, middle - after]
    if min(steps) <= 0:
        raise measure.MeasurementError(f"vtune did not step with the injected charge: {steps}")
    return charge / np.mean(steps) - FILTER_CAP


def main():
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        curves = dict(pool.map(sweep, range(8)))

    with open(os.path.join(spice.run_folder(), "vco_curves.json"), "w") as handle:
        json.dump({str(band): curves[band] for band in sorted(curves)}, handle, indent=1)
    for band in sorted(curves):
        text = " ".join(f"{vtune:.3f}:{frequency:.4f}" for vtune, frequency in curves[band])
        print(f"# band {band}: {text}")

    # Coverage is printed before the lock point so that its rows are judged
    # even when no band reaches the target.
    for name, value in tuning.coverage(curves).items():
        print(f"{name} = {value:.5g}")
    lock = tuning.lock_point(curves, vmid=VMID)
    band, vtune = lock["lock_band"], lock["vtune_lock_v"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=min(WORKERS, 2)) as pool:
        steps = pool.submit(code_steps, band, vtune)
        capacitance = pool.submit(vtune_capacitance, band, vtune)
        steps, capacitance = steps.result(), capacitance.result()

    here, next_code = steps[CODE], steps[CODE + 1]
    print(f"vtune_cap_pf = {capacitance * 1e12:.4g}")
    print(f"lock_band = {band}")
    print(f"vtune_lock_v = {vtune:.4g}")
    print(f"kvco_mhz_v = {lock['kvco_mhz_v']:.4g}")
    if "kvco_flat_pct" in lock:
        print(f"kvco_flat_pct = {lock['kvco_flat_pct']:.3g}")
    print(f"power_mw = {here['power_mw']:.4g}")
    print(f"amplitude_v = {here['amplitude_v']:.4g}")
    print(f"code = {CODE}")
    print(f"lock_f_ghz = {here['f_ghz']:.5f}")
    print(f"code_step_mhz = {1000 * (next_code['f_ghz'] - here['f_ghz']):.3g}")
    print(f"code_step_pct = {100 * (next_code['amplitude_v'] / here['amplitude_v'] - 1):.3g}")
    print(f"amplitude_code63_v = {steps[63]['amplitude_v']:.4g}")
    print(f"amplitude_code0_v = {steps[0]['amplitude_v']:.4g}")
    print(f"# vosc from the {'regulator' if with_regulator() else 'bench supply'}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, tuning.TuningError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
