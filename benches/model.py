#!/usr/bin/env python3
import concurrent.futures
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import traceback

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from holm import blocks, measure, model, spice  # noqa: E402

ROOT = spice.ROOT
PERIOD = 10e-9
STEP = 100e-12
CYCLES = 40
REF_DELAY = 2e-9
SETTLE_PERIODS = 2          # bias and pump settle with the PFD held off
MAX_STEP = 50e-12
WIRE_VTUNE = 60e-15         # top level's estimated vtune route
WIRE_REF = 20e-15
WIRE_FB = 30e-15
WORKERS = 2
COLD_LOCK = os.path.join(ROOT, "benches", "logic", "cold_lock.py")


# LOCK POINTS
def edge_lock_points(p):
    """The lock voltages at both ends of what band search can leave: vmid plus or minus half a band step.

    Half a band step is taken in frequency from the neighbouring bands at vmid
    and turned into a tuning voltage on the lock band's own curve.
    """
    band = p.band
    neighbours = [b for b in (band - 1, band + 1) if b in p.curves]
    if not neighbours:
        raise SystemExit("the lock band has no neighbour to give a band step")
    at_vmid = model.vco_frequency(p, band, p.vmid)
    step = np.mean([abs(model.vco_frequency(p, b, p.vmid) - at_vmid) for b in neighbours])
    points = []
    for sign in (-1, 1):
        vtune = model.lock_voltage(p, band, at_vmid + sign * step / 2)
        shift = p.n * p.fref - at_vmid - sign * step / 2
        points.append({"name": "low" if sign < 0 else "high", "vtune": vtune,
                       "kvco": model.vco_gain(p, band, vtune), "shift": shift})
    return points


def at_lock_point(p, point):
    """The parameters with the lock band's curve moved so that it meets N times fref at the point."""
    curves = dict(p.curves)
    curves[p.band] = [[vtune, frequency + point["shift"]] for vtune, frequency in p.curves[p.band]]
    return dataclasses.replace(p, curves=curves, vlock=point["vtune"], kvco=point["kvco"])


def curvature(p, band, vtune, span=0.05):
    """Second-order coefficient of the band's curve about VTUNE (Hz/V^2)."""
    low, mid, high = (model.vco_frequency(p, band, vtune + d) for d in (-span, 0, span))
    return (high - 2 * mid + low) / (2 * span ** 2)


# SETTLING RUN
def settling_deck(p, point, advance_ps, vdd, cycles=CYCLES):
    first_edge = REF_DELAY + 50e-12 + SETTLE_PERIODS * PERIOD
    enable = first_edge - PERIOD / 2
    stop = first_edge + (cycles + 0.6) * PERIOD
    lines = [f".include {os.path.join(ROOT, 'benches', 'behavioural', 'settling.spice')}",
             f"vdd vdd 0 {vdd}"] + blocks._bias_lines(vdd) + blocks._bits("trim", p.trim, 5, vdd)
    lines += [
        "vhold1 hold1 0 0",
        "vhold0 hold0 0 0",
        f"vref ref_source 0 pulse(0 {vdd} {REF_DELAY} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})",
        "rref ref_source ref_in 50",
        "xrefbuf ref_in ref vdd 0 refbuf",
        # fb leaves through a second reference buffer, standing in for the divider's last stage
        f"xoscillator vtune fb_source vdd 0 settle_oscillator vlock={point['vtune']:.6f} kvco={point['kvco']:.6g}"
        f" curvature={curvature(p, p.band, point['vtune']):.6g} cvar={p.c_var:.6g} first_edge={first_edge:.6g}"
        f" period={PERIOD} nfref={p.n * p.fref:.6g}",
        "rfb fb_source fb_in 50",
        "xfbbuf fb_in fb vdd 0 refbuf",
        f"cw_ref ref 0 {WIRE_REF}",
        f"cw_fb fb 0 {WIRE_FB}",
        f"vpfd_en pfd_en_drive 0 pwl(0 0 {enable:.6g} 0 {enable + 100e-12:.6g} {vdd})",
        "rpfd_en pfd_en_drive pfd_en 1k",
        "xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 hold1 hold0 vmid vcal_lo vcal_hi icp ib_amp vtune vdd 0 cp",
        "xfilter vtune 0 filter",
        f"cw_vtune vtune 0 {WIRE_VTUNE}",
        f".ic v(vtune)={point['vtune']:.6f} v(xfilter.zero)={point['vtune']:.6f} v(xoscillator.advance)={advance_ps:.3f}",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop:.6g} 0 {MAX_STEP}",
        "wrdata waves v(ref) v(fb) v(vtune) v(pfd_en)",
        ".endc",
    ]
    return "\n".join(lines), enable


def simulate(job):
    name, body, folder = job
    os.makedirs(folder, exist_ok=True)
    spice.run(name, body, folder=folder)
    return spice.read_table(os.path.join(folder, "waves"))


def alignment(p, point, vdd, folder):
    """Phase error with the PFD held off and no advance: the paths' own skew, which the start must include."""
    body, enable = settling_deck(p, point, 0.0, vdd, cycles=-1)
    time, values = simulate(("align", body, os.path.join(folder, "align")))
    reference = measure.crossings(time, values[:, 0], vdd / 2, "rise")
    feedback = measure.crossings(time, values[:, 1], vdd / 2, "rise")
    errors = measure.phase_errors(reference[reference < enable], feedback, PERIOD)
    if errors.size < 2 or np.isnan(errors[-1]):
        raise SystemExit("no edge pair in the alignment run")
    return float(errors[-1])


def settling_errors(time, values, vdd, enable):
    reference = measure.crossings(time, values[:, 0], vdd / 2, "rise")
    feedback = measure.crossings(time, values[:, 1], vdd / 2, "rise")
    reference = reference[reference > enable]
    errors = measure.phase_errors(reference, feedback, PERIOD)
    if errors.size < CYCLES + 1 or np.isnan(errors[:CYCLES + 1]).any():
        raise SystemExit("feedback edges lost track of the reference in the settling run")
    vtune = np.interp(reference[:CYCLES + 1], time, values[:, 2])
    return errors[:CYCLES + 1], vtune


# OTHER FIGURES
def cold_lock(parameters_path):
    result = subprocess.run([sys.executable, COLD_LOCK, parameters_path], capture_output=True, text=True,
                            cwd=ROOT, timeout=1800)
    found = re.findall(r"^cold_lock_us\s*=\s*(\S+)", result.stdout, re.M)
    if result.returncode != 0 or not found:
        raise RuntimeError(f"cold lock failed ({result.returncode}): {result.stdout[-400:]} {result.stderr[-400:]}")
    return float(found[-1])


def helper_figures(name, p, folder, corner):
    """Every figure of holm.noise or holm.spurs; raises when they cannot be measured."""
    module = __import__(f"holm.{name}", fromlist=["figures"])
    figures = module.figures(p, os.path.join(folder, name), corner)
    if not figures:
        raise RuntimeError(f"holm.{name} returned no figures")
    for key, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuntimeError(f"holm.{name} gave {key} = {value!r}")
    return figures


def main():
    write = "--write-parameters" in sys.argv[1:] or os.environ.get("HOLM_WRITE_PARAMETERS") == "1"
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.run_folder()
    failures = []

    # BLOCKS
    p = blocks.measure_parameters(os.path.join(folder, "blocks"), corner["name"], workers=WORKERS)
    p.c2 += WIRE_VTUNE
    run_name = os.path.relpath(folder, ROOT) if folder.startswith(ROOT) else folder
    p.source = (f"written by benches/model.py --write-parameters through signoff sim at {corner['name']} "
                f"(run folder {run_name}) from the block benches of holm/blocks.py")
    parameters_path = os.path.join(folder, "parameters.json")
    p.dump(parameters_path)
    if write:
        p.dump(os.path.join(ROOT, "holm", "parameters", f"{corner['name']}.json"))

    print(f"band = {p.band}")
    print(f"vtune_lock_v = {p.vlock:.4f}")
    print(f"kvco_mhz_v = {p.kvco / 1e6:.2f}")
    print(f"kvco_secant_mhz_v = {p.kvco_secant / 1e6:.2f}")
    print(f"trim = {p.trim}")
    print(f"icp_ua = {p.icp * 1e6:.2f}")
    print(f"pump_mismatch_pct = {100 * p.mismatch:.3f}")
    print(f"pump_window_mismatch_pct = {100 * p.window_mismatch:.3f}")
    print(f"pump_leakage_na = {p.leakage * 1e9:.4f}")
    print(f"reset_delay_ps = {p.reset_delay * 1e12:.1f}")
    print(f"pfd_gain = {p.pfd_gain:.4f}")
    print(f"pump_charge_gain = {p.charge_gain:.4f}")
    print(f"offset_charge_fc = {p.offset_charge * 1e15:.3f}")
    print(f"r1_kohm = {p.r1 / 1e3:.4f}")
    print(f"c1_pf = {p.c1 * 1e12:.3f}")
    print(f"c2_pf = {p.c2 * 1e12:.3f}")
    print(f"vtune_cap_pf = {p.c_var * 1e12:.3f}")
    print(f"divider_delay_ps = {p.divider_delay * 1e12:.1f}")

    # LINEAR LOOP
    crossover, margin = model.bandwidth_and_margin(p)
    print(f"bandwidth_mhz = {crossover / 1e6:.4f}")
    print(f"phase_margin_deg = {margin:.2f}")

    # SETTLING RUN
    points = edge_lock_points(p)
    skew = alignment(p, points[0], vdd, folder)
    print(f"settle_path_skew_ps = {skew * 1e12:.2f}")
    jobs, cases = [], []
    for point in points:
        for sign, label in ((1, "late"), (-1, "early")):
            body, enable = settling_deck(p, point, (skew - sign * STEP) * 1e12, vdd)
            name = f"settle_{point['name']}_{label}"
            jobs.append((name, body, os.path.join(folder, name)))
            cases.append((point, sign, label, enable))
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(simulate, jobs))
    record = {"corner": corner["name"], "parameters": parameters_path, "runs": []}
    finals = []
    for (point, sign, label, enable), (time, values) in zip(cases, runs):
        errors, vtune = settling_errors(time, values, vdd, enable)
        at_point = at_lock_point(p, point)
        predicted = model.settle(at_point, errors[0], CYCLES, vtune=point["vtune"])
        crossover_here, margin_here = model.bandwidth_and_margin(at_point)
        finals.append(errors[-1])
        tag = f"{point['name']}_{label}"
        print(f"settle_start_{tag}_ps = {errors[0] * 1e12:.2f}")
        print(f"settle_end_{tag}_ps = {errors[-1] * 1e12:.3f}")
        print(f"settle_model_end_{tag}_ps = {predicted[-1] * 1e12:.3f}")
        record["runs"].append({"point": point["name"], "start": label, "vtune_lock": point["vtune"],
                               "kvco": point["kvco"], "bandwidth_hz": crossover_here, "margin_deg": margin_here,
                               "errors_ps": (errors * 1e12).tolist(), "model_ps": (predicted * 1e12).tolist(),
                               "vtune_v": vtune.tolist()})
    for point in points:
        crossover_here, margin_here = model.bandwidth_and_margin(at_lock_point(p, point))
        print(f"kvco_{point['name']}_edge_mhz_v = {point['kvco'] / 1e6:.2f}")
        print(f"bandwidth_{point['name']}_edge_mhz = {crossover_here / 1e6:.4f}")
        print(f"phase_margin_{point['name']}_edge_deg = {margin_here:.2f}")
    print(f"settle_error_ps = {measure.worst_magnitude(np.array(finals) * 1e12):.3f}")
    with open(os.path.join(folder, "settling.json"), "w") as handle:
        json.dump(record, handle, indent=1)

    # LOCK DETECTOR
    # The logic's top is not in the tree yet, so the row stays unmeasured.
    if not os.path.isfile(os.path.join(ROOT, "rtl", "pll_logic.sv")):
        print("note: rtl/pll_logic.sv is missing, so settle_lock_detect is not measured", file=sys.stderr)

    # COLD LOCK
    if os.path.isfile(COLD_LOCK):
        try:
            print(f"cold_lock_us = {cold_lock(parameters_path):.3f}")
        except Exception:
            traceback.print_exc()
            failures.append("cold lock")

    # NOISE AND SPURS
    for name in ("noise", "spurs"):
        try:
            for key, value in helper_figures(name, p, folder, corner["name"]).items():
                print(f"{key} = {value:.6g}")
        except Exception:
            traceback.print_exc()
            failures.append(name)

    if failures:
        raise SystemExit(f"not measured: {', '.join(failures)}")


if __name__ == "__main__":
    main()
