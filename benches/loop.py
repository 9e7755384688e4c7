#!/usr/bin/env python3
"""Closed-loop benches on the whole transistor PLL: loop (40 cycles from 50 ps) and cycles (10 from 20 ps).

python3 benches/loop.py loop|cycles
HOLM_BEHAVIOURAL=cp,pfd,... swaps the named cells for the stand-ins in
benches/behavioural/blocks.spice, and HOLM_STARTS=late runs one start only
(design runs; signoff runs set neither).
"""
import concurrent.futures
import json
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from holm import measure, spice  # noqa: E402

ROOT = spice.ROOT
PERIOD = 10e-9
N = 20
F_TARGET = 2.0e9
VMID = 0.85
WINDOW = (0.40, 1.30)

SETTINGS = {
    "loop": {"offset": 50e-12, "cycles": 40},
    "cycles": {"offset": 20e-12, "cycles": 10},
}

# PRESETS
# Codes that the logic would have left after band search, amplitude
# calibration and gain trim; the band is found again here at each corner.
START_BAND = 4
TAIL_CODE = int(os.environ.get("HOLM_TAIL_CODE", "32"))
TRIM_CODE = 16
TARGET_CODE = 4

FREE_RUN = 80e-9          # calibration runs
CORE_RUN = 30e-9          # oscillator alone, for the band estimate
SETTLE = 60e-9            # oscillator, regulator and dividers settle before the pump is enabled
MEASURE = (SETTLE - 10e-9, SETTLE + 20e-9)   # where every run's free-running frequency is read
STEP = 5e-12
# XSPICE bridges move an edge to the next time point, so digital stand-ins in
# the phase path need a finer step to resolve picoseconds.
FINE_STEP = 1e-12
PHASE_PATH = {"refbuf", "pfd", "div2", "c2c", "div10"}

CELLS = ["refbuf", "pfd", "cp", "filter", "bandgap", "bias", "regulator", "vco_core",
         "peakdet", "comparators", "div2", "c2c", "div10", "outbuf"]


def behavioural():
    names = [name.strip() for name in os.environ.get("HOLM_BEHAVIOURAL", "").split(",") if name.strip()]
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise SystemExit(f"unknown cells to swap: {unknown}")
    return names


def top_netlist(folder, swapped):
    """The top level, with the swapped cells' instances pointed at their stand-ins."""
    with open(os.path.join(ROOT, "netlist", "pll.spice")) as handle:
        text = handle.read()
    for cell in swapped:
        text, count = re.subn(rf"(?m)^(x\w+ .*?|\+ .*?) {cell}$", rf"\1 beh_{cell}", text)
        if count != 1:
            raise SystemExit(f"no single instance of {cell} in the top level")
    path = os.path.join(folder, "pll_run.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def bits(prefix, value, width):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(width)}


def deck(top, vdd, band, vtune, stop, ref_delay=None, enable_at=None, save=("ref", "fb")):
    step = FINE_STEP if PHASE_PATH & set(behavioural()) else STEP
    """One transient of the whole loop. The pump stays idle unless ENABLE_AT is given."""
    levels = {"hold1": 0, "hold0": 0, "ref_fast": 0}
    levels.update(bits("trim", TRIM_CODE, 5))
    levels.update(bits("band", band, 3))
    levels.update(bits("code", TAIL_CODE, 6))
    levels.update(bits("target", TARGET_CODE, 4))
    lines = [
        f".include {top}",
        f".include {os.path.join(ROOT, 'netlist', 'coil.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'behavioural', 'blocks.spice')}",
        ".option method=trap klu",
        "vdd vdd 0 {vdd}",
    ]
    # control bits from the logic, through its output resistance
    for name, level in levels.items():
        lines.append(f"v{name} {name}_drive 0 {vdd * level}")
        lines.append(f"r{name} {name}_drive {name} 1k")
    if enable_at is None:
        lines.append("vpfd_en pfd_en 0 0")
    else:
        lines.append(f"vpfd_en pfd_en_drive 0 PWL(0 0 {enable_at} 0 {enable_at + 100e-12} {vdd})")
        lines.append("rpfd_en pfd_en_drive pfd_en 1k")
    delay = 2e-9 if ref_delay is None else ref_delay
    lines += [
        f"vref ref_source 0 PULSE(0 {vdd} {delay} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})",
        "rref ref_source ref_in 50",
        "xpll ref_in out_p out_n pfd_en hold1 hold0 trim4 trim3 trim2 trim1 trim0 band2 band1 band0"
        " code5 code4 code3 code2 code1 code0 target3 target2 target1 target0 ref_fast amp_hi amp_lo"
        " phase4 phase3 phase2 phase1 phase0 vdd 0 pll",
        "cout_p out_p 0 200f",
        "cout_n out_n 0 200f",
        # A 20 mV kick starts the oscillator. vosc is held at its regulated
        # value through the operating point, because the coil shorts the tank
        # to vosc there and a larger kick knocks the regulator out for 150 ns.
        f".ic v(xpll.vtune)={vtune:.6f} v(xpll.vosc)=1.500 v(xpll.tank_p)=1.520",
        f".tran {step} {stop} 0 {step}",
        ".control",
        "set num_threads=1",
        "run",
        "let tank = v(xpll.tank_p) - v(xpll.tank_n)",
        "wrdata waves tank " + " ".join(f"v(xpll.{name})" for name in save) + " v(xpll.vtune) i(vdd)",
        ".endc",
    ]
    return "\n".join(lines)


def core_deck(vdd, band, vtune):
    """The oscillator core and coil alone on a bench supply, for a first band estimate."""
    levels = {}
    levels.update(bits("band", band, 3))
    levels.update(bits("code", TAIL_CODE, 6))
    lines = [
        f".include {os.path.join(ROOT, 'netlist', 'coil.spice')}",
        ".option method=trap",
        "vosc vosc_source 0 1.5",
        "rosc vosc_source vosc 0.5",
        f"vtune vtune 0 {vtune}",
        f"vvar vvar1 0 {VMID}",
        "rvar2 vvar2 vvar1 1",
        "rvar0 vvar0 vvar1 1",
    ]
    for name, level in levels.items():
        lines.append(f"v{name} {name} 0 {vdd * level}")
    lines += [
        "xcore tank_p tank_n vosc vtune band2 band1 band0 code5 code4 code3 code2 code1 code0 vvar2 vvar1 vvar0 0 vco_core",
        "xcoil tank_p tank_n vosc coil",
        "cload_p tank_p 0 60f",
        "cload_n tank_n 0 60f",
        ".ic v(tank_p)=1.52",
        f".tran {STEP} {CORE_RUN} 0 {STEP}",
        ".control",
        "set num_threads=1",
        "run",
        "let tank = v(tank_p) - v(tank_n)",
        "wrdata waves tank",
        ".endc",
    ]
    return "\n".join(lines)


def simulate(job):
    name, body, folder = job
    os.makedirs(folder, exist_ok=True)
    spice.run(name, body, folder=folder)
    time, values = spice.read_table(os.path.join(folder, "waves"))
    return time, values


def run_all(jobs, workers=None):
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers or len(jobs)) as pool:
        return list(pool.map(simulate, jobs))


def tank_frequency(time, values, start=MEASURE[0], stop=MEASURE[1]):
    return measure.frequency(time, values[:, 0], 0.0, start=start, stop=stop)


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in SETTINGS:
        raise SystemExit("usage: loop.py loop|cycles")
    setting = SETTINGS[mode]
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.run_folder()
    top = top_netlist(folder, behavioural())

    def job(name, **kwargs):
        return (name, deck(top, vdd, **kwargs), os.path.join(folder, name))

    # BAND
    # The oscillator alone picks the band; the whole loop then finds the
    # tuning voltage in it, since its loads move the frequency.
    if "vco_core" in behavioural():
        band = START_BAND
    else:
        bands = list(range(8))
        runs = run_all([(f"core{b}", core_deck(vdd, b, VMID), os.path.join(folder, f"core{b}")) for b in bands],
                        workers=4)
        frequencies = {b: tank_frequency(t, v, CORE_RUN / 2, CORE_RUN) for b, (t, v) in zip(bands, runs)}
        band = min(frequencies, key=lambda b: abs(frequencies[b] - F_TARGET))

    # TUNING VOLTAGE
    points = [VMID - 0.2, VMID, VMID + 0.2]
    runs = run_all([job(f"tune{index}", band=band, vtune=v, stop=FREE_RUN) for index, v in enumerate(points)])
    curve = [(v, tank_frequency(t, w)) for v, (t, w) in zip(points, runs)]
    voltages = np.array([point[0] for point in curve])
    tuned = np.array([point[1] for point in curve])
    fit = np.polyfit(voltages, tuned, 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, F_TARGET])) if abs(r.imag) < 1e-9]
    roots = [r for r in roots if WINDOW[0] - 0.1 <= r <= WINDOW[1] + 0.1]
    if not roots:
        raise SystemExit(f"2.000 GHz is not reached in band {band}: {curve}")
    vlock = min(roots, key=lambda r: abs(r - VMID))
    kvco = np.polyval(np.polyder(fit), vlock)

    # PHASE ALIGNMENT
    # The run is repeated with the reference moved so that its first compared
    # edge leads the feedback edge by the offset; up to then the two runs are
    # the same circuit, so the feedback edges fall where this run found them.
    # Its frequency also checks the fit, and a miss moves vtune once more.
    stop_pre = MEASURE[1]
    for attempt in range(3):
        time, values = simulate(job(f"align{attempt}", band=band, vtune=vlock, stop=stop_pre))
        free_error = tank_frequency(time, values) - F_TARGET
        if abs(free_error) < 0.2e6:
            break
        vlock -= free_error / kvco
    reference = measure.crossings(time, values[:, 1], vdd / 2, "rise")
    feedback = measure.crossings(time, values[:, 2], vdd / 2, "rise")
    first = reference[reference > SETTLE + PERIOD / 2][0]
    lag = feedback[np.argmin(np.abs(feedback - first))] - first

    results = {}
    starts = [start for start in os.environ.get("HOLM_STARTS", "late,early").split(",") if start]
    if not starts or any(start not in ("late", "early") for start in starts):
        raise SystemExit("HOLM_STARTS takes late, early or both")
    offsets = [setting["offset"] if start == "late" else -setting["offset"] for start in starts]
    jobs = []
    enables = []
    for sign, offset in zip(starts, offsets):
        shift = lag - offset
        ref_delay = 2e-9 + shift
        if ref_delay < 1e-9:
            ref_delay += PERIOD
        stop = SETTLE + (setting["cycles"] + 2) * PERIOD + ref_delay
        enables.append(first + shift - PERIOD / 2)
        jobs.append(job(f"lock_{sign}", band=band, vtune=vlock, stop=stop, ref_delay=ref_delay,
                        enable_at=enables[-1]))
    for (sign, offset), enable, (time, values) in zip(zip(starts, offsets), enables, run_all(jobs)):
        reference = measure.crossings(time, values[:, 1], vdd / 2, "rise")
        feedback = measure.crossings(time, values[:, 2], vdd / 2, "rise")
        reference = reference[reference > enable]
        errors = measure.phase_errors(reference, feedback, PERIOD)
        if errors.size < setting["cycles"] + 1 or np.isnan(errors[: setting["cycles"] + 1]).any():
            raise SystemExit(f"{sign}: feedback edges lost track of the reference")
        ticks = measure.crossings(time, values[:, 0], 0.0, "rise")
        fb_edges = feedback[feedback > reference[0] - PERIOD / 2]
        last = setting["cycles"]
        count = measure.cycles_between(ticks, fb_edges[last - 10], fb_edges[last])
        power = measure.average_power(time, values[:, 4], vdd, reference[last - 10], reference[last]) * 1e3
        # The move is the mean over the cycles, because a type II loop brings
        # vtune back to where it started once the phase step is corrected.
        at_edges = np.interp(reference[: last + 1], time, values[:, 3])
        move = np.mean(at_edges[1:]) - at_edges[0]
        results[sign] = {
            "errors_ps": (errors[: last + 1] * 1e12).tolist(),
            "reference_ns": (reference[: last + 1] * 1e9).tolist(),
            "ratio": count / 10,
            "power_mw": power,
            "vtune_move_mv": move * 1e3,
            "vtune_v": at_edges.tolist(),
        }

    with open(os.path.join(folder, f"{mode}_result.json"), "w") as handle:
        json.dump({"corner": corner["name"], "band": band, "vlock": vlock, "kvco": kvco,
                   "behavioural": behavioural(), "runs": results}, handle, indent=1)

    print(f"band = {band}")
    print(f"vtune_lock_v = {vlock:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"free_run_error_mhz = {free_error / 1e6:.4f}")
    for sign in results:
        print(f"start_error_{sign}_ps = {results[sign]['errors_ps'][0]:.2f}")
        print(f"end_error_{sign}_ps = {results[sign]['errors_ps'][-1]:.2f}")
    worst_ratio = max((results[sign]["ratio"] for sign in results), key=lambda r: abs(r - N))
    print(f"divide_ratio = {worst_ratio:g}")
    if mode == "loop":
        final = measure.worst_magnitude([results[sign]["errors_ps"][-1] for sign in results])
        print(f"final_error_ps = {final:.3f}")
        print(f"power_mw = {np.mean([results[s]['power_mw'] for s in results]):.3f}")
    else:
        signs = [measure.correction_sign(offset, results[sign]["vtune_move_mv"], kvco)
                 for sign, offset in zip(starts, offsets)]
        print(f"correction_sign = {min(signs)}")


if __name__ == "__main__":
    main()
