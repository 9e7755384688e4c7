#!/usr/bin/env python3
import concurrent.futures
import dataclasses
import json
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from holm import band as holm_band, measure, operating, ripple, spice, spurs  # noqa: E402

ROOT = spice.ROOT
PERIOD = 10e-9
EDGE = 100e-12            # rise and fall of the reference source
N = 20
F_TARGET = 2.0e9
VMID = 0.85
WINDOW = (0.40, 1.30)

SETTINGS = {
    "loop": {"offset": 50e-12, "cycles": 40},
    "cycles": {"offset": 20e-12, "cycles": 10},
    "ripple_1mhz": {"offset": 0.0, "cycles": 131, "ripple": 1e6},
    "ripple_20mhz": {"offset": 0.0, "cycles": 81, "ripple": 20e6},
}

# SUPPLY RIPPLE
# The ripple runs from the start of the lock run. The loop is given 30
# reference cycles from pfd_en to settle onto the pump's static offset, and
# the output is then fitted over the rest: one period at 1 MHz, ten at 20 MHz.
RIPPLE_SETTLE = 30 * PERIOD

# PRESETS
# Band, tail code and trim are found in each run, as band search, amplitude
# calibration and gain trim would leave them. Until gain trim the logic holds
# the trim register at its reset value.
START_BAND = holm_band.START
RESET_TRIM = 15
TARGET_CODE = 4
HOLD = {"pump": 0, "vmid": 1, "vcal_lo": 2, "vcal_hi": 3}   # hold[1:0] as pll_ctrl drives it

# TIMING
SETTLE_RUN = 100e-9       # from the operating point both regulators settle within 60 ns
SETTLE_MEASURE = (SETTLE_RUN - 40e-9, SETTLE_RUN)
ALIGN_AT = 40e-9          # every other run starts from the regulators' settled state
TUNE_RUN = 30e-9          # the tuning and gain-trim runs; their frequency is steady from 15 ns
FREE_MEASURE = (15e-9, TUNE_RUN)
TUNE_POINTS = (VMID - 0.15, VMID, VMID + 0.15)
BRACKET = 0.03            # how far outside its points the fit may put the lock point
KICK = 0.030              # 26.5 mA in each half coil through its 1.131 ohm, the current of 0.60 V peak
STEP = 10e-12           # 50 steps a 2 GHz cycle; the phase error is read from interpolated edges
# XSPICE bridges move an edge to the next time point, so digital stand-ins in
# the phase path need a finer step to resolve picoseconds.
FINE_STEP = 1e-12
PHASE_PATH = {"refbuf", "pfd", "div2", "c2c", "div10"}
WORKERS = 2
HOLD_TOLERANCE = 0.010      # vtune held at a calibration level over the frequency window
from holm.blocks import WIRE_VTUNE  # noqa: E402

# regulator nodes carried from a settled tuning run into the lock runs
STATE_NODES = ["vosc", "vdig", "xregulator.gate", "xregulator.damp", "xregulator.load", "xregulator.tail",
               "xregulator_dig.gate", "xregulator_dig.damp", "xregulator_dig.load", "xregulator_dig.tail"]

CELLS = ["refbuf", "pfd", "cp", "filter", "bandgap", "bias", "regulator", "vco_core",
         "peakdet", "comparators", "div2", "c2c", "div10", "outbuf"]

# columns of every whole-loop table, and the output under ripple
TANK, REF, FB, VTUNE, SUPPLY, VOSC, VDIG, OUT = range(8)


class BenchError(RuntimeError):
    pass


# DESIGN RUNS
# HOLM_BEHAVIOURAL swaps cells for their stand-ins and HOLM_STARTS runs one
# start alone, for runs by hand. A run that signoff makes must hold every
# cell on transistors and both starts, so either variable fails it there.
DESIGN_VARIABLES = ("HOLM_BEHAVIOURAL", "HOLM_STARTS")


def check_environment():
    found = [name for name in DESIGN_VARIABLES if name in os.environ]
    if found and spice.run_by_signoff():
        raise BenchError(f"{' and '.join(found)} set in a run by signoff; unset it, or run the bench by hand")


def behavioural():
    names = [name.strip() for name in os.environ.get("HOLM_BEHAVIOURAL", "").split(",") if name.strip()]
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise BenchError(f"unknown cells to swap: {unknown}")
    return names


def top_netlist(folder, swapped):
    """The top level, with the swapped cells' instances pointed at their stand-ins."""
    with open(os.path.join(ROOT, "netlist", "pll.spice")) as handle:
        text = handle.read()
    for cell in swapped:
        text, count = re.subn(rf"(?m)^(x\w+ .*?|\+ .*?) {cell}$", rf"\1 beh_{cell}", text)
        if count != 1:
            raise BenchError(f"no single instance of {cell} in the top level")
    path = os.path.join(folder, "pll_run.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def bits(prefix, value, width):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(width)}


def deck(top, vdd, band, code, vtune, trim=RESET_TRIM, stop=None, state=None, offset=None, level=None, ripple_hz=None,
         hold="pump"):
    """One run of the whole loop at tail CODE, with the pump's HOLD as pll_ctrl names it.

    With no STOP, the operating point. With STOP and a STATE of vosc alone, a
    free run from the operating point that prints the regulators' settled
    state; with a whole STATE, a free run from it. With STATE, OFFSET and
    LEVEL, a lock run from that state: it stops at ALIGN_AT, places
    the reference OFFSET ahead of the feedback edge that it predicts, enables
    the PFD half a period before that edge and runs on to STOP. RIPPLE_HZ
    adds a sine of spurs.RIPPLE at that frequency to vdd from the start.
    """
    step = FINE_STEP if PHASE_PATH & set(behavioural()) else STEP
    levels = {"ref_fast": 0}
    levels.update(bits("hold", HOLD[hold], 2))
    levels.update(bits("trim", trim, 5))
    levels.update(bits("band", band, 3))
    levels.update(bits("code", code, 6))
    levels.update(bits("target", TARGET_CODE, 4))
    lines = [
        f".include {top}",
        f".include {os.path.join(ROOT, 'netlist', 'coil.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'behavioural', 'blocks.spice')}",
        ".option method=trap klu",
        f"vdd vdd 0 {vdd}" if ripple_hz is None else f"vdd vdd 0 sin({vdd} {spurs.RIPPLE} {ripple_hz:.6g} 0 0 0)",
    ]
    # With the pump in hold at ss, direct Newton iterations from the .ic guess
    # overflowed a kit resistor's expression in the bias cell, and ngspice
    # printed an error although gmin stepping then found the same solution.
    # Those runs start with gmin stepping.
    if hold != "pump":
        lines.append(".option noopiter")

    # LOGIC OUTPUTS
    # Each control bit comes through the logic's output resistance.
    for name, level_bit in levels.items():
        lines.append(f"v{name} {name}_drive 0 {vdd * level_bit}")
        lines.append(f"r{name} {name}_drive {name} 1k")
    lines += [
        f"vpfd_en pfd_en_drive 0 PULSE(0 {vdd} 1 {EDGE} {EDGE} 1 2)",
        "rpfd_en pfd_en_drive pfd_en 1k",
    ]

    # REFERENCE AND LOADS
    lines += [
        f"vref ref_source 0 PULSE(0 {vdd} 2n {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        "rref ref_source ref_in 50",
        "xpll ref_in out_p out_n pfd_en hold1 hold0 trim4 trim3 trim2 trim1 trim0 band2 band1 band0"
        " code5 code4 code3 code2 code1 code0 target3 target2 target1 target0 ref_fast amp_hi amp_lo"
        " phase4 phase3 phase2 phase1 phase0 vdd 0 pll",
        "cout_p out_p 0 200f",
        "cout_n out_n 0 200f",
    ]
    if stop is None:
        lines += [
            f".ic v(xpll.vtune)={vtune:.6f}",
            ".control",
            "set num_threads=1",
            "op",
            "print v(xpll.vosc)",
            ".endc",
        ]
        return "\n".join(lines)

    # START
    # The tank starts with the coil current of the settled amplitude, split
    # either side of the centre tap, so that the regulators see no
    # common-mode step. Lock runs also start the regulators from the state
    # that a tuning run settled to. Holding vosc or one tank node instead left
    # both regulators up to 100 mV off for 200 ns.
    start = dict(state)
    if "vosc" not in start:
        raise BenchError("no vosc to centre the tank's kick on")
    centre = start["vosc"]
    start["tank_p"] = centre + KICK
    start["tank_n"] = centre - KICK
    start["vtune"] = vtune
    lines.append(".ic " + " ".join(f"v(xpll.{node})={value:.6f}" for node, value in start.items()))
    # Only what the run reads is kept, which leaves the solution as it was and
    # takes about 6 % off each time point (lock run at tt).
    saved = ["xpll.tank_p", "xpll.tank_n", "xpll.ref", "xpll.fb", "ref_source"] + \
        [f"xpll.{node}" for node in ["vtune"] + STATE_NODES] + (["out_p", "out_n"] if ripple_hz is not None else [])
    lines.append(".save " + " ".join(f"v({node})" for node in dict.fromkeys(saved)) + " i(vdd)")
    lines += [
        f".tran {step} {stop} 0 {step}",
        ".control",
        "set num_threads=1",
    ]
    if offset is None:
        lines.append("run")
        if len(state) == 1:
            lines += [f"meas tran state{index} avg v(xpll.{node}) from={SETTLE_MEASURE[0]} to={SETTLE_MEASURE[1]}"
                      for index, node in enumerate(STATE_NODES)]
    else:
        # ALIGNMENT
        # The next feedback edges are predicted from the last two, and the
        # reference source is moved so that the compared reference edge,
        # after the buffer's own delay, leads the third of them by the offset.
        lines += [
            f"stop when time = {ALIGN_AT}",
            "run",
            f"meas tran fb_first when v(xpll.fb)={level} rise=1 from={ALIGN_AT - 2.5 * PERIOD}",
            f"meas tran fb_last when v(xpll.fb)={level} rise=2 from={ALIGN_AT - 2.5 * PERIOD}",
            f"meas tran source_edge when v(ref_source)={vdd / 2} rise=1 from={ALIGN_AT - 2.5 * PERIOD}",
            f"meas tran buffer_edge when v(xpll.ref)={level} rise=1 from={ALIGN_AT - 2.5 * PERIOD}",
            "let fb_period = fb_last - fb_first",
            "let buffer_delay = buffer_edge - source_edge",
            f"let compared = fb_last + 3 * fb_period - ({offset})",
            f"let ref_start = compared - buffer_delay - {PERIOD + EDGE / 2}",
            f"let enable_at = compared - {PERIOD / 2}",
            "print fb_period buffer_delay compared enable_at",
            f"alter @vref[pulse] = [ 0 {vdd} $&ref_start {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD} ]",
            f"alter @vpfd_en[pulse] = [ 0 {vdd} $&enable_at {EDGE} {EDGE} 1 2 ]",
            "resume",
        ]
    written = "tank v(xpll.ref) v(xpll.fb) v(xpll.vtune) i(vdd) v(xpll.vosc) v(xpll.vdig)"
    lines.append("let tank = v(xpll.tank_p) - v(xpll.tank_n)")
    if ripple_hz is not None:
        lines.append("let out = v(out_p) - v(out_n)")
        written += " out"
    lines += [f"wrdata waves {written}", ".endc"]
    return "\n".join(lines)


def operating_point(top, vdd, band, code, vtune, folder):
    """vosc with the oscillator at rest, where the tank's kick is centred."""
    os.makedirs(folder, exist_ok=True)
    log = spice.run("op", deck(top, vdd, band=band, code=code, vtune=vtune), folder=folder)
    match = re.search(r"^v\(xpll\.vosc\)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise BenchError("the operating point printed no vosc")
    return float(match.group(1))


def simulate(job):
    name, body, folder = job
    os.makedirs(folder, exist_ok=True)
    log = spice.run(name, body, folder=folder)
    time, values = spice.read_table(os.path.join(folder, "waves"))
    return time, values, log


def printed(log, name):
    """The value that a control block printed or measured as NAME."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not found:
        raise BenchError(f"the run printed no {name}")
    return float(found[-1])


def run_all(jobs):
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(WORKERS, len(jobs))) as pool:
        return list(pool.map(simulate, jobs))


def tank_frequency(time, values, start, stop):
    return measure.frequency(time, values[:, TANK], 0.0, start=start, stop=stop)


def tuning_point(time, values, start, stop):
    """(vtune, frequency) over [START, STOP], with vtune as the run held it there.

    The tank's swing builds up on the varactors from the start and holds vtune
    2.9 to 3.5 mV above its starting level over the 15 to 30 ns window. Paired
    with the starting level instead, the lock point came out 1.4 mV low at tt
    and 3.5 mV low at ss, and the lock runs began with C1 below the lock.
    """
    return measure.window_mean(time, values[:, VTUNE], start, stop), tank_frequency(time, values, start, stop)


# BAND AND LOCK POINT

def lock_voltage(curve, target=F_TARGET):
    """vtune for TARGET and the gain there, from two or three (vtune, frequency) points."""
    if len(curve) not in (2, 3):
        raise BenchError("two or three tuning points are needed")
    points = np.array(sorted(curve), dtype=float)
    if not np.all(np.isfinite(points)) or np.any(np.diff(points[:, 0]) <= 0) or np.any(np.diff(points[:, 1]) <= 0):
        raise BenchError(f"frequency does not rise with vtune: {curve}")
    fit = np.polyfit(points[:, 0], points[:, 1], len(points) - 1)
    roots = [root.real for root in np.roots(fit - np.append(np.zeros(len(fit) - 1), target))
             if abs(root.imag) < 1e-9 and WINDOW[0] - 0.1 <= root.real <= WINDOW[1] + 0.1]
    if not roots:
        raise BenchError(f"2.000 GHz is not reached inside the window: {curve}")
    vlock = min(roots, key=lambda root: abs(root - VMID))
    kvco = float(np.polyval(np.polyder(fit), vlock))
    if kvco <= 0:
        raise BenchError(f"the tuning gain is not positive at the lock point: {curve}")
    return float(vlock), kvco


# MODEL

def model_parameters(folder, corner):
    """The loop model's parameters, from the block benches run here at the same corner.

    The model runs the step at its own lock point only, so the pump, the PFD
    and the capacitances on vtune are read there alone.
    """
    from holm import blocks
    return blocks.measure_parameters(folder, corner, workers=1, lock_only=True)


def model_response(parameters, step_s, cycles):
    """The model's phase errors from a step of STEP_S (fb late when positive), at its own lock point, Kvco and trim."""
    from holm import model
    if not (np.isfinite(step_s) and step_s != 0) or cycles < 1:
        raise BenchError(f"no step to run the model from: {step_s} s over {cycles} cycles")
    wired = dataclasses.replace(parameters, c2=parameters.c2 + WIRE_VTUNE)
    return np.asarray(model.settle(wired, step_s, cycles=cycles, vtune=wired.vlock, from_enable=True), dtype=float)


# The model starts from its own lock point: the lock runs' free-running error
# is not where the transistors' slow tail starts (loop note, pending row
# loop-offset-settling).

# The static offset is the mean of both starts over the last cycles, where
# their dynamics have cancelled.
STATIC_CYCLES = 5
SIGNS = {"late": 1, "early": -1}


def _responses(*responses):
    responses = [np.asarray(r, dtype=float) for r in responses]
    if any(r.shape != responses[0].shape for r in responses) or responses[0].ndim != 1 or responses[0].size < 2:
        raise BenchError("model and transistor responses differ in length or are too short")
    if not all(np.all(np.isfinite(r)) for r in responses):
        raise BenchError("a response holds a non-finite phase error")
    return responses


def start_pct(predicted, observed, start):
    """Largest difference of one START's response, model against transistors, as a share of its first error."""
    predicted, observed = _responses(predicted, observed)
    sign = SIGNS[start]
    if sign * observed[0] <= 0 or sign * predicted[0] <= 0:
        raise BenchError(f"the {start} start does not begin {start}: model {predicted[0]:.3g}, "
                         f"transistors {observed[0]:.3g}")
    return float(100 * np.max(np.abs(predicted - observed)) / abs(observed[0]))


def comparison_pct(predicted_late, predicted_early, observed_late, observed_early):
    """Largest difference of late minus early, model against transistors, as a share of the first difference."""
    responses = _responses(predicted_late, predicted_early, observed_late, observed_early)
    predicted = responses[0] - responses[1]
    observed = responses[2] - responses[3]
    if observed[0] <= 0:
        raise BenchError("the late start does not begin after the early one")
    return float(100 * np.max(np.abs(predicted - observed)) / observed[0])


def static_offset(late, early, cycles=STATIC_CYCLES):
    """Half the sum of the late and early starts, averaged over the last CYCLES."""
    late, early = np.asarray(late, dtype=float), np.asarray(early, dtype=float)
    if late.shape != early.shape or late.ndim != 1 or late.size < cycles + 1:
        raise BenchError("the starts differ in length or are shorter than the static window")
    if not (np.all(np.isfinite(late)) and np.all(np.isfinite(early))):
        raise BenchError("a response holds a non-finite phase error")
    return float(np.mean(0.5 * (late[-cycles:] + early[-cycles:])))


def agreement(predicted_late, predicted_early, observed_late, observed_early):
    """Both starts' own figures, their difference's, the worst of the three and the static offsets."""
    figures = {"late_pct": start_pct(predicted_late, observed_late, "late"),
               "early_pct": start_pct(predicted_early, observed_early, "early"),
               "difference_pct": comparison_pct(predicted_late, predicted_early, observed_late, observed_early),
               "model_offset_ps": static_offset(predicted_late, predicted_early),
               "transistor_offset_ps": static_offset(observed_late, observed_early)}
    figures["worst_pct"] = max(figures["late_pct"], figures["early_pct"], figures["difference_pct"])
    figures["offset_difference_ps"] = figures["model_offset_ps"] - figures["transistor_offset_ps"]
    figures["offset_difference_move_ps"] = difference_move(predicted_late, predicted_early, observed_late,
                                                           observed_early)
    return figures


def difference_move(predicted_late, predicted_early, observed_late, observed_early, cycles=STATIC_CYCLES):
    """Range of the model's half sum less the transistors' over the last CYCLES, cycle by cycle."""
    responses = _responses(predicted_late, predicted_early, observed_late, observed_early)
    if responses[0].size < cycles:
        raise BenchError("the responses are shorter than the static window")
    difference = 0.5 * (responses[0] + responses[1]) - 0.5 * (responses[2] + responses[3])
    return float(np.ptp(difference[-cycles:]))


def compare(parameters, runs, step_s):
    """The model's own late and early starts against the transistors' RUNS (phase errors in ps, by start)."""
    if set(runs) != set(SIGNS):
        raise BenchError("the comparison needs both starts")
    observed = {start: np.asarray(runs[start]["errors_ps"], dtype=float) for start in SIGNS}
    cycles = observed["late"].size - 1
    predicted = {start: model_response(parameters, SIGNS[start] * step_s, cycles) * 1e12 for start in SIGNS}
    return predicted, agreement(predicted["late"], predicted["early"], observed["late"], observed["early"])


def print_agreement(figures):
    print(f"model_error_late_pct = {figures['late_pct']:.2f}")
    print(f"model_error_early_pct = {figures['early_pct']:.2f}")
    print(f"model_error_difference_pct = {figures['difference_pct']:.2f}")
    print(f"model_error_pct = {figures['worst_pct']:.2f}")
    print(f"model_static_offset_ps = {figures['model_offset_ps']:.3f}")
    print(f"transistor_static_offset_ps = {figures['transistor_offset_ps']:.3f}")
    print(f"model_offset_difference_ps = {figures['offset_difference_ps']:.3f}")
    print(f"model_offset_difference_move_ps = {figures['offset_difference_move_ps']:.3f}")


def compare_folder(folder):
    """The comparison again from a loop run's folder, without its transistor runs."""
    from holm import model
    with open(os.path.join(folder, "loop_result.json")) as handle:
        result = json.load(handle)
    parameters = model.Parameters.load(os.path.join(folder, "model_parameters.json"))
    predicted, figures = compare(parameters, result["runs"], SETTINGS["loop"]["offset"])
    print(f"# model at {parameters.vlock:.4f} V, {parameters.kvco / 1e6:.2f} MHz/V, trim {parameters.trim}")
    for start in SIGNS:
        print(f"# {start}: model ends {predicted[start][-1]:+.2f} ps, transistors {result['runs'][start]['errors_ps'][-1]:+.2f} ps")
    print_agreement(figures)


# LOCK RUNS

def lock_figures(time, values, enable, cycles, vdd_level):
    reference = measure.crossings(time, values[:, REF], vdd_level, "rise")
    feedback = measure.crossings(time, values[:, FB], vdd_level, "rise")
    reference = reference[reference > enable]
    errors = measure.phase_errors(reference, feedback, PERIOD)
    if errors.size < cycles + 1 or np.isnan(errors[: cycles + 1]).any():
        raise BenchError("feedback edges lost track of the reference")
    ticks = measure.crossings(time, values[:, TANK], 0.0, "rise")
    fb_edges = feedback[feedback > reference[0] - PERIOD / 2]
    count = measure.cycles_between(ticks, fb_edges[cycles - 10], fb_edges[cycles])
    return reference, errors, count


def ripple_figures(time, values, enable, frequency):
    """Fitted ripple on the rails and the deviation of the tank and the output once the loop has settled."""
    start = enable + RIPPLE_SETTLE
    window = {"start": start, "stop": time[-1] - 2 * PERIOD, "average": PERIOD}
    fits = {name: ripple.sine_fit(time, values[:, column], frequency, **window)
            for name, column in (("vosc", VOSC), ("vdig", VDIG), ("vtune", VTUNE))}
    fits.update({name: ripple.deviation(time, values[:, column], frequency, **window)
                 for name, column in (("tank", TANK), ("output", OUT))})
    return fits


def model_spurs(parameters, folder, corner):
    """The model bench's supply-spur figures on the same parameters, with the
    top level's vtune route added to C2 as the model bench adds it."""
    return spurs.figures(dataclasses.replace(parameters, c2=parameters.c2 + WIRE_VTUNE), folder, corner)


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode == "compare" and len(sys.argv) == 3:
        compare_folder(sys.argv[2])
        return
    if mode not in SETTINGS:
        raise SystemExit("usage: loop.py loop|cycles|ripple_1mhz|ripple_20mhz, or loop.py compare RUN_FOLDER")
    setting = SETTINGS[mode]
    check_environment()
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.run_folder()
    top = top_netlist(folder, behavioural())

    def job(name, **kwargs):
        return (name, deck(top, vdd, **kwargs), os.path.join(folder, name))

    # MODEL PARAMETERS
    # The block benches run beside the chain below, one ngspice at a time.
    background = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    fitted = background.submit(model_parameters, os.path.join(folder, "model"), corner["name"]) \
        if mode == "loop" or "ripple" in setting else None

    # BIAS, BAND AND TAIL CODE
    # The bias cell's operating point gives the varactor biases and the hold
    # levels. The oscillator alone then picks the band at the logic's start
    # code, and a code sweep in that band at vmid gives the code that
    # amplitude calibration would leave at 0.60 V.
    levels = holm_band.bias_point(vdd, os.path.join(folder, "bias"))
    amplitudes = []
    if "vco_core" in behavioural():
        band, code = START_BAND, holm_band.CODE
    else:
        band, _ = holm_band.lock_band(vdd, folder, run_all, levels=levels)
        code, amplitudes = operating.tail_code(vdd, band, levels, folder, run_all)

    # TUNING VOLTAGE AND GAIN TRIM
    # One run settles the regulators from the operating point at vmid; the
    # two ends of the fit and the lock runs start from the state it reached.
    # Gain trim is read as the logic counts it, with the PFD off and the pump
    # holding vtune at vcal_lo and at vcal_hi. Those runs start with vtune at
    # the bias cell's level, because the hold itself takes a microsecond to
    # move the filter there.
    vosc = operating_point(top, vdd, band, code, VMID, os.path.join(folder, "op"))
    time, values, log = simulate(job("settle", band=band, code=code, vtune=VMID, stop=SETTLE_RUN,
                                     state={"vosc": vosc}))
    state = {node: printed(log, f"state{index}") for index, node in enumerate(STATE_NODES)}
    level = state["vdig"] / 2
    curve = [tuning_point(time, values, *SETTLE_MEASURE)]
    ends = [point for point in TUNE_POINTS if point != VMID]
    holds = ["vcal_lo", "vcal_hi"]
    runs = run_all([job(f"tune{index}", band=band, code=code, vtune=v, stop=TUNE_RUN, state=state)
                    for index, v in enumerate(ends)]
                   + [job(hold, band=band, code=code, vtune=levels[hold], stop=TUNE_RUN, state=state, hold=hold)
                      for hold in holds])
    curve += [tuning_point(t, w, *FREE_MEASURE) for t, w, _ in runs[:len(ends)]]
    calibration = {}
    for hold, (t, w, _) in zip(holds, runs[len(ends):]):
        held = measure.window_mean(t, w[:, VTUNE], *FREE_MEASURE)
        if abs(held - levels[hold]) > HOLD_TOLERANCE:
            raise BenchError(f"the pump's hold left vtune at {held:.4f} V against {hold} {levels[hold]:.4f} V")
        calibration[hold] = {"vtune": held, "f_hz": tank_frequency(t, w, *FREE_MEASURE)}
    kvco_secant, trim = operating.trim_from_frequencies(calibration["vcal_lo"]["f_hz"],
                                                        calibration["vcal_hi"]["f_hz"], levels)
    vlock, kvco = lock_voltage(curve)
    # A lock point outside the points is run once more rather than extrapolated.
    for attempt in range(2):
        if min(v for v, _ in curve) - BRACKET <= vlock <= max(v for v, _ in curve) + BRACKET:
            break
        t, w, _ = simulate(job(f"tune_extra{attempt}", band=band, code=code, vtune=vlock, stop=TUNE_RUN, state=state))
        curve.append(tuning_point(t, w, *FREE_MEASURE))
        vlock, kvco = lock_voltage(sorted(curve, key=lambda point: abs(point[0] - vlock))[:3])

    # LOCK
    starts = [start for start in os.environ.get("HOLM_STARTS", "late,early").split(",") if start]
    if "ripple" in setting:
        starts = ["late"]
    if not starts or any(start not in ("late", "early") for start in starts):
        raise BenchError("HOLM_STARTS takes late, early or both")
    offsets = [setting["offset"] if start == "late" else -setting["offset"] for start in starts]
    last = setting["cycles"]
    stop = ALIGN_AT + (last + 3) * PERIOD
    jobs = [job(f"lock_{sign}", band=band, code=code, vtune=vlock, trim=trim, stop=stop, state=state, offset=offset, level=level,
                ripple_hz=setting.get("ripple"))
            for sign, offset in zip(starts, offsets)]
    results = {}
    free_errors = []
    for sign, (time, values, log) in zip(starts, run_all(jobs)):
        enable = printed(log, "enable_at")
        # vtune rises above vlock while the tank builds up, as in the tuning
        # runs, so the free-running frequency is referred back to vlock
        held, running = tuning_point(time, values, *FREE_MEASURE)
        free_errors.append(running - kvco * (held - vlock) - F_TARGET)
        reference, errors, count = lock_figures(time, values, enable, last, level)
        power = measure.average_power(time, values[:, SUPPLY], vdd, reference[last - 10], reference[last]) * 1e3
        # The move is the mean over the cycles, because a type II loop brings
        # vtune back to where it started once the phase step is corrected.
        at_edges = np.interp(reference[: last + 1], time, values[:, VTUNE])
        results[sign] = {
            "errors_ps": (errors[: last + 1] * 1e12).tolist(),
            "reference_ns": (reference[: last + 1] * 1e9).tolist(),
            "ratio": count / 10,
            "power_mw": power,
            "vtune_move_mv": (np.mean(at_edges[1:]) - at_edges[0]) * 1e3,
            "vtune_v": at_edges.tolist(),
        }
        if "ripple" in setting:
            results[sign]["ripple"] = ripple_figures(time, values, enable, setting["ripple"])

    # MODEL PARAMETERS
    # The lock runs go on beside the block benches, which run on one worker,
    # so that the bench holds three ngspice at most. A failed fit fails the
    # bench once the transistor figures are printed.
    parameters = None
    model_failure = None
    if fitted is not None:
        try:
            parameters = fitted.result()
            parameters.dump(os.path.join(folder, "model_parameters.json"))
        except Exception as error:
            model_failure = error
    predicted_spurs = None
    if parameters is not None and "ripple" in setting:
        predicted_spurs = background.submit(model_spurs, parameters, os.path.join(folder, "spurs"), corner["name"])

    # MODEL AGREEMENT
    # The model runs the same nominal step from its own lock point, Kvco and
    # trim, from the block benches at this corner.
    agreed = {}
    if parameters is not None and mode == "loop":
        try:
            predicted, agreed = compare(parameters, results, setting["offset"])
            for sign in predicted:
                results[sign]["model_ps"] = predicted[sign].tolist()
        except Exception as error:
            agreed = {}
            print(f"model comparison not made: {error}", file=sys.stderr)
    model_figures = {}
    if predicted_spurs is not None:
        try:
            model_figures = predicted_spurs.result()
        except Exception as error:  # the transistor figures stand alone
            print(f"model spurs not measured: {error}", file=sys.stderr)
    background.shutdown()

    with open(os.path.join(folder, f"{mode}_result.json"), "w") as handle:
        json.dump({"corner": corner["name"], "band": band, "code": code, "vlock": vlock, "kvco": kvco, "trim": trim,
                   "kvco_secant": kvco_secant, "calibration": calibration, "levels": levels,
                   "amplitudes": amplitudes, "model_trim": None if parameters is None else parameters.trim,
                   "curve": curve, "state": state, "behavioural": behavioural(), "runs": results,
                   "model_spurs": model_figures}, handle, indent=1)

    # FIGURES
    print(f"band = {band}")
    print(f"tail_code = {code}")
    print(f"trim = {trim}")
    print(f"kvco_secant_mhz_v = {kvco_secant / 1e6:.2f}")
    print(f"# gain trim: {calibration['vcal_lo']['f_hz'] / 1e9:.6f} GHz at {calibration['vcal_lo']['vtune']:.4f} V, "
          f"{calibration['vcal_hi']['f_hz'] / 1e9:.6f} GHz at {calibration['vcal_hi']['vtune']:.4f} V")
    if parameters is not None:
        print(f"# model at its own lock point {parameters.vlock:.4f} V, {parameters.kvco / 1e6:.2f} MHz/V, "
              f"trim {parameters.trim}")
    print(f"vtune_lock_v = {vlock:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"free_run_error_mhz = {max(free_errors, key=abs) / 1e6:.4f}")
    print(f"vdig_v = {state['vdig']:.4f}")
    for sign in results:
        print(f"start_error_{sign}_ps = {results[sign]['errors_ps'][0]:.2f}")
        print(f"end_error_{sign}_ps = {results[sign]['errors_ps'][-1]:.2f}")
    worst_ratio = max((results[sign]["ratio"] for sign in results), key=lambda r: abs(r - N))
    print(f"divide_ratio = {worst_ratio:g}")
    if mode == "loop":
        final = measure.worst_magnitude([results[sign]["errors_ps"][-1] for sign in results])
        print(f"final_error_ps = {final:.3f}")
        print(f"power_mw = {np.mean([results[s]['power_mw'] for s in results]):.3f}")
        if agreed:
            print_agreement(agreed)
    elif mode == "cycles":
        moves = [results[sign]["vtune_move_mv"] for sign in starts]
        for sign, move in zip(starts, moves):
            print(f"vtune_move_{sign}_mv = {move:.3f}")
        if len(starts) == 2:
            print(f"correction_sign = {measure.offset_correction_sign(list(zip(offsets, moves)), kvco)}")
        else:
            # one start, by hand only: its move still holds the start's own drift
            print(f"single_start_sign = {measure.correction_sign(offsets[0], moves[0], kvco)}")
    else:
        frequency = setting["ripple"]
        tag = f"{frequency / 1e6:g}mhz"
        fits = results[starts[0]]["ripple"]
        print(f"vosc_ripple_{tag}_mv = {1e3 * fits['vosc']['peak']:.4g}")
        print(f"vdig_ripple_{tag}_mv = {1e3 * fits['vdig']['peak']:.4g}")
        print(f"vtune_ripple_{tag}_uv = {1e6 * fits['vtune']['peak']:.4g}")
        for name in ("tank", "output"):
            print(f"{name}_deviation_{tag}_khz = {fits[name]['peak'] / 1e3:.4g}")
            print(f"{name}_spur_{tag}_dbc = {ripple.tank_spur_dbc(fits[name]['peak'], frequency):.4g}")
        for name in [f"supply_spur_{tag}_dbc"] + [f"spur_{tag}_{path}_dbc" for path in spurs.PATHS]:
            if name in model_figures:
                print(f"model_{name} = {model_figures[name]:.4g}")
    if model_failure is not None:
        raise BenchError(f"model parameters not measured: {model_failure}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, ripple.RippleError, spice.SimulationError,
            holm_band.BandError, operating.OperatingError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
