#!/usr/bin/env python3
import concurrent.futures
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from holm import measure, spice

TANK_COMMON_MODE = 1.50
VDIG = 1.50                 # the chain's regulated supply
TANK_AMPLITUDE = 0.35       # differential peak at the lowest calibrated setting
SOURCE_RESISTANCE = 100     # tank impedance seen by the divider, per side
BIAS_CURRENT = 20e-6
FB_LOAD = 20e-15            # detector input
PHASE_LOAD = 5e-15          # one logic gate and its wire
DIVISION = 20
SETTLE = 30e-9              # start-up and self-correction
FB_CYCLES = 11
SUPPLY_STEP = 0.05          # either side of the corner's supply
LARGE_AMPLITUDE = 0.9       # highest target with its tolerance
SLOWEST_START = "10011"     # Johnson bits q0 to q4, ten clocks from the legal sequence
REFERENCE_SWING = 1.8       # the reference comes from off the chip, so its swing is held over supplies
REFERENCE_PERIOD = 10e-9
PATH_SETTLE = 30e-9
PATH_CYCLES = 3
PATH_STEP = 2e-12
PATH_SUPPLY_STEP = 0.1      # either side of the corner's vdd, through the regulator
EDGE_LOAD = 20e-15          # one pump input and its wire

PHASES = [f"phase{index}" for index in range(5)]

# CROSSINGS
# Outside CI's corners, run in one command: process, temperature, vdd, res and cap.
CROSSINGS = {
    "ss_cold": ("ss", -40, 1.71, "high", "high"),
    "ff_hot": ("ff", 85, 1.89, "low", "low"),
}
CROSSING_FREQUENCIES = {"": 2.0e9, "_low": 1.75e9, "_high": 2.3e9}
CROSSING_PERIODS = 6
CROSSING_CELLS = ["bandgap", "bias", "regulator", "refbuf", "div2", "c2c", "div10"]
BLEED_LEGS = 3              # the top level's load on vdig besides the phase path

# suffix: tank frequency, differential peak, forced start state or None for the operating point
CASES = {
    "": (2.0e9, TANK_AMPLITUDE, None),
    "_low": (1.75e9, TANK_AMPLITUDE, None),
    "_high": (2.3e9, TANK_AMPLITUDE, None),
    "_large": (2.3e9, LARGE_AMPLITUDE, None),
    "_illegal": (2.0e9, TANK_AMPLITUDE, SLOWEST_START),
}


class BenchError(RuntimeError):
    pass


# MEASUREMENTS

def cycle_counts(fast_edges, slow_edges):
    """Fast edges in each slow period (between consecutive slow edges)."""
    slow = np.asarray(slow_edges, dtype=float)
    if slow.size < 2:
        raise BenchError("fewer than two slow edges")
    return [measure.cycles_between(fast_edges, start, stop) for start, stop in zip(slow[:-1], slow[1:])]


def worst_count(counts, target):
    """The count furthest from TARGET, the lower one on a tie."""
    if len(counts) == 0:
        raise BenchError("no counts")
    return max(counts, key=lambda count: (abs(count - target), -count))


def duty_cycle(rises, falls):
    """Mean high time over mean period, from rises and falls of one clock."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 2 or falls.size < 1:
        raise BenchError("too few edges for a duty cycle")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise BenchError("clock period without exactly one fall")
        highs.append(inside[0] - start)
    return float(np.mean(highs) / np.mean(np.diff(rises)))


def causal_delay(final_edges, chain):
    """Mean delay from the first stage's edge to each final edge.

    CHAIN lists the triggering edges of each stage, earliest stage first. Each
    final edge is walked back to the latest earlier edge of every stage in turn.
    """
    if len(chain) == 0 or len(final_edges) == 0:
        raise BenchError("no edges to trace")
    delays = []
    for edge in final_edges:
        time = edge
        for stage in reversed(chain):
            stage = np.asarray(stage, dtype=float)
            earlier = stage[stage < time]
            if earlier.size == 0:
                raise BenchError("an edge has no cause in an earlier stage")
            time = earlier[-1]
        delays.append(edge - time)
    return float(np.mean(delays))


def mean_over(time, value, start, stop):
    """Time average of a sampled waveform between START and STOP."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise BenchError("averaging window outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def counter_state(levels, vdd):
    """Johnson bits, q0 first, from the phase levels at one instant."""
    if len(levels) != 5:
        raise BenchError("five phase levels are needed")
    bits = ""
    for level in levels:
        if abs(level - vdd / 2) < vdd / 4:
            raise BenchError(f"phase level {level:.3f} V is neither high nor low")
        bits += "1" if level > vdd / 2 else "0"
    return bits


# DECK

def pulse_skew(early_edges, late_edges, start):
    """Mean time from each EARLY edge after START to the first LATE edge that follows it.

    Every LATE edge must come before the next EARLY edge.
    """
    early = np.asarray(early_edges, dtype=float)
    late = np.asarray(late_edges, dtype=float)
    early = early[early > start]
    if early.size == 0:
        raise BenchError("no edges after the settling time")
    skews = []
    for edge, following_early in zip(early, np.append(early[1:], np.inf)):
        following = late[late > edge]
        if following.size == 0:
            break
        if following[0] >= following_early:
            raise BenchError("an early edge has no late edge before the next one")
        skews.append(following[0] - edge)
    if len(skews) < 2:
        raise BenchError("too few edge pairs for a skew")
    return float(np.mean(skews))


def supply_slope(values, supplies):
    """Slope of VALUES against SUPPLIES from the two ends, in units per volt."""
    if len(values) != 2 or len(supplies) != 2 or supplies[1] == supplies[0]:
        raise BenchError("two values at two different supplies are needed")
    return (values[1] - values[0]) / (supplies[1] - supplies[0])


def initial_conditions(state, vdd):
    """.ic lines that hold the counter in STATE (q0 first) through the operating point."""
    if state is None:
        return ""
    if len(state) != 5 or set(state) - {"0", "1"}:
        raise BenchError(f"bad counter state {state!r}")
    lines = []
    for index, bit in enumerate(state):
        high = vdd if bit == "1" else 0
        lines.append(f".ic v(xdiv10.q{index})={high} v(xdiv10.qb{index})={vdd - high}")
    return "\n".join(lines)


def chain_lines(rail, ground="0", fb="fb", div2_bias="ib_div2", c2c_bias="ib_c2c"):
    """div2, C2C and div10 from the tank on RAIL, with the phase outputs' loads."""
    lines = [
        f"xdiv2 tank_p tank_n {div2_bias} d2_p d2_n {rail} {ground} div2",
        f"xc2c d2_p d2_n {c2c_bias} clk1g {rail} {ground} c2c",
        f"xdiv10 clk1g {fb} phase4 phase3 phase2 phase1 phase0 {rail} {ground} div10",
    ]
    lines += [f"Cphase{index} phase{index} 0 {PHASE_LOAD}" for index in range(5)]
    return "\n".join(lines)


def deck(frequency, amplitude, state, vdd, folder):
    period = 1 / frequency
    stop = SETTLE + (FB_CYCLES + 1) * DIVISION * period
    half = amplitude / 2
    return f"""
Vdd vdd 0 {vdd}
Vss vss 0 0

* Bias currents: ideal sources stand in for the bias cell's PMOS mirrors.
Ibias_div2 vdd ib_div2 {BIAS_CURRENT}
Ibias_c2c vdd ib_c2c {BIAS_CURRENT}

* Tank: differential sine through the tank's own impedance.
Vtank_p source_p 0 dc {TANK_COMMON_MODE} ac 0.5 sin({TANK_COMMON_MODE} {half} {frequency})
Vtank_n source_n 0 dc {TANK_COMMON_MODE} ac -0.5 sin({TANK_COMMON_MODE} {-half} {frequency})
Rtank_p source_p tank_p {SOURCE_RESISTANCE}
Rtank_n source_n tank_n {SOURCE_RESISTANCE}

{chain_lines("vdd", "vss")}
Cfb fb 0 {FB_LOAD}
{initial_conditions(state, vdd)}

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 {frequency} {frequency}
let admittance = (v(source_p) - v(tank_p)) / {SOURCE_RESISTANCE} / v(tank_p)
let cin = imag(admittance) / (2 * pi * {frequency})
wrdata {folder}/cin.txt cin
tran {period / 50} {stop} 0 {period / 50}
let tank = v(tank_p) - v(tank_n)
let d2 = v(d2_p) - v(d2_n)
let supply = -i(Vdd)
wrdata {folder}/chain.txt tank d2 v(clk1g) v(fb) supply v(phase0) v(phase1) v(phase2) v(phase3) v(phase4)
.endc
"""


def bias_lines(vdd_source):
    return f"""
{vdd_source}
xbandgap vbg iptat_bg vdd 0 bandgap
xbias vbg iptat_bg 0 0 0 0 ref_fast icp ib_amp ib_div2 ib_c2c ib_out ib_det ib_comp ib_reg
+ iwin iptat vmid vcal_lo vcal_hi vref_reg vvar2 vvar1 vvar0 ib_reg_dig vdd 0 bias
Rfast ref_fast 0 1k
.subckt diode_load in
xn in in 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
xl_icp icp diode_load
xl_amp ib_amp diode_load
xl_out ib_out diode_load
xl_det ib_det diode_load
xl_comp ib_comp diode_load
xl_win iwin diode_load
xl_ptat iptat diode_load
xl_reg ib_reg diode_load
"""


def phase_path_cells(vdig_node):
    return f"""
Vtank_p source_p 0 sin({TANK_COMMON_MODE} {TANK_AMPLITUDE / 2} {CASES[""][0]})
Vtank_n source_n 0 sin({TANK_COMMON_MODE} {-TANK_AMPLITUDE / 2} {CASES[""][0]})
Rtank_p source_p tank_p {SOURCE_RESISTANCE}
Rtank_n source_n tank_n {SOURCE_RESISTANCE}
Vref ref_source 0 PULSE(0 {REFERENCE_SWING} 2n 100p 100p {REFERENCE_PERIOD / 2 - 100e-12} {REFERENCE_PERIOD})
Rref ref_source ref_in 50
xrefbuf ref_in ref {vdig_node} 0 refbuf
{chain_lines(vdig_node, fb="fb_div")}
xfbbuf fb_div fb {vdig_node} 0 refbuf
xpfd ref fb {vdig_node} up upb dn dnb {vdig_node} 0 pfd
Cw_ref ref 0 20f
Cw_fb_div fb_div 0 30f
Cw_fb fb 0 20f
Cup up 0 {EDGE_LOAD}
Cupb upb 0 {EDGE_LOAD}
Cdn dn 0 {EDGE_LOAD}
Cdnb dnb 0 {EDGE_LOAD}
"""


def regulated_deck(supplies):
    """vdig from the regulator with its bleed and the phase path as load, at each supply."""
    lines = [bias_lines(f"Vdd vdd 0 {supplies[0]}"), phase_path_cells("vdig"),
             "xregulator_dig vref_reg ib_reg_dig vdig vdd 0 regulator"]
    lines += [f"xbleed{index} vdig 0 0 sky130_fd_pr__res_high_po W=1.41 L=6.7 mult=1 m=1" for index in range(3)]
    lines += [".option method=trap", ".control", "set num_threads=1"]
    for index, supply in enumerate(supplies):
        lines += [f"alter vdd = {supply}", "op", f"let vdig_{index} = v(vdig)", f"print vdig_{index}"]
    lines.append(".endc")
    return "\n".join(lines)


def phase_path_deck(vdd, vdig, folder):
    """Reference and feedback buffers, dividers and PFD on vdig as the regulator holds it at VDD."""
    stop = PATH_SETTLE + (PATH_CYCLES + 1) * REFERENCE_PERIOD
    return f"""
{bias_lines(f"Vdd vdd 0 {vdd}")}
* vdig as the regulator's operating point gives it at this supply
Vdig vdig 0 {vdig}
{phase_path_cells("vdig")}
.option method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {PATH_STEP} {stop} 0 {PATH_STEP}
wrdata {folder}/path.txt v(ref_in) v(ref) v(fb) v(up) v(dn)
.endc
"""


def phase_path(job):
    """Times of the PFD's up and down edges against their causes, on one supply."""
    vdd, vdig, folder = job
    os.makedirs(folder, exist_ok=True)
    spice.run("phase_path", phase_path_deck(vdd, vdig, folder), folder=folder)
    wave = read_columns(os.path.join(folder, "path.txt"), ["time", "ref_in", "ref", "fb", "up", "dn"])
    time = wave["time"]
    ref_in = measure.crossings(time, wave["ref_in"], REFERENCE_SWING / 2, "rise")
    ref = measure.crossings(time, wave["ref"], vdig / 2, "rise")
    fb = measure.crossings(time, wave["fb"], vdig / 2, "rise")
    up = measure.crossings(time, wave["up"], vdig / 2, "rise")
    dn = measure.crossings(time, wave["dn"], vdig / 2, "rise")
    return {
        "up_to_dn_ps": 1e12 * pulse_skew(up, dn, PATH_SETTLE),
        "ref_delay_ps": 1e12 * pulse_skew(ref_in, ref, PATH_SETTLE),
        "ref_to_fb_ps": 1e12 * pulse_skew(ref_in, fb, PATH_SETTLE),
    }


def read_columns(path, names, min_rows=2):
    if not os.path.isfile(path):
        raise BenchError(f"missing table {path}")
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < min_rows or data.shape[1] != len(names):
        raise BenchError(f"unexpected table {path}: {header}")
    # A breakpoint can repeat a time point; keep the last value at each time.
    keep = np.append(data[1:, 0] != data[:-1, 0], True)
    data = data[keep]
    return {name: data[:, index] for index, name in enumerate(names)}


def run(suffix, frequency, amplitude, state, vdd):
    folder = os.path.join(spice.run_folder(), "divider" + (suffix or "_mid"))
    os.makedirs(folder, exist_ok=True)
    spice.run("divider", deck(frequency, amplitude, state, vdd, folder), folder=folder)

    cin = read_columns(os.path.join(folder, "cin.txt"), ["frequency", "cin"], min_rows=1)
    wave = read_columns(os.path.join(folder, "chain.txt"),
                        ["time", "tank", "d2", "clk1g", "fb", "current"] + PHASES)
    time = wave["time"]
    if state is not None:
        start_state = counter_state([wave[phase][0] for phase in PHASES], vdd)
        if start_state != state:
            raise BenchError(f"counter started in {start_state}, not the forced {state}")

    tank_rises = measure.crossings(time, wave["tank"], 0, "rise")
    tank_falls = measure.crossings(time, wave["tank"], 0, "fall")
    d2_falls = measure.crossings(time, wave["d2"], 0, "fall")
    clk_rises = measure.crossings(time, wave["clk1g"], vdd / 2, "rise")
    clk_falls = measure.crossings(time, wave["clk1g"], vdd / 2, "fall")
    fb_rises = measure.crossings(time, wave["fb"], vdd / 2, "rise")
    fb_rises = fb_rises[fb_rises > SETTLE]
    if fb_rises.size < FB_CYCLES:
        raise BenchError(f"{fb_rises.size} fb edges after start-up, {FB_CYCLES} needed")

    start, stop = fb_rises[0], fb_rises[-1]
    counts = cycle_counts(tank_rises, fb_rises)
    clk_window = (clk_rises >= start) & (clk_rises <= stop)

    # The slave latch opens on the falling tank crossing, and clk1g rises on the falling d2
    # crossing, so those are the edges traced back from fb.
    return {
        f"ratio{suffix}": worst_count(counts, DIVISION),
        f"duty_pct{suffix}": 100 * duty_cycle(clk_rises[clk_window], clk_falls),
        f"power_mw{suffix}": 1e3 * vdd * mean_over(time, wave["current"], start, stop),
        f"fb_delay_ps{suffix}": 1e12 * causal_delay(fb_rises, [tank_falls, d2_falls, clk_rises]),
        f"cin_ff{suffix}": 1e15 * cin["cin"][0],
    }


def crossing_deck(frequency, vdd, folder):
    """The chain on vdig from the regulator, biased by the bias cell, with refbuf beside it."""
    period = 1 / frequency
    step = period / 50
    edge = 10 * step
    stop = (round((SETTLE + (CROSSING_PERIODS + 1) * DIVISION * period) / step) + 0.5) * step
    half = TANK_AMPLITUDE / 2
    bleeds = "\n".join(f"xbleed{index} vdig 0 0 sky130_fd_pr__res_high_po W=1.41 L=6.7 mult=1 m=1"
                        for index in range(BLEED_LEGS))
    return f"""
{bias_lines(f"Vdd vdd 0 {vdd}")}
xregulator_dig vref_reg ib_reg_dig vdig vdd 0 regulator
{bleeds}
* The chain draws vdig through its own probe.
Vchain vdig chain 0

Vtank_p source_p 0 sin({TANK_COMMON_MODE} {half} {frequency})
Vtank_n source_n 0 sin({TANK_COMMON_MODE} {-half} {frequency})
Rtank_p source_p tank_p {SOURCE_RESISTANCE}
Rtank_n source_n tank_n {SOURCE_RESISTANCE}
Vib_div2 ib_div2 ib_div2_chain 0
Vib_c2c ib_c2c ib_c2c_chain 0
{chain_lines("chain", div2_bias="ib_div2_chain", c2c_bias="ib_c2c_chain")}
Cfb fb 0 {FB_LOAD}

* The reference's corners, like the stop time, fall half-way between time
* steps: on the step grid, rounding left ngspice a step of 1e-23 s at 2.3 GHz.
Vref ref_source 0 PULSE(0 {REFERENCE_SWING} {(round(2e-9 / step) + 0.5) * step} {edge} {edge} {round(REFERENCE_PERIOD / 2 / step - 10) * step} {REFERENCE_PERIOD})
Rref ref_source ref_in 50
xrefbuf ref_in ref vdig 0 refbuf
Cref ref 0 {FB_LOAD}

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
let tank = v(tank_p) - v(tank_n)
let d2 = v(d2_p) - v(d2_n)
let chain_current = -i(Vchain)
let rail = v(vdig)
let ib_div2 = i(Vib_div2)
let ib_c2c = i(Vib_c2c)
wrdata {folder}/crossing.txt tank d2 v(clk1g) v(fb) rail chain_current v(ref_in) v(ref) ib_div2 ib_c2c
.endc
"""


def crossing_run(job):
    """Figures of the chain at one crossing and tank frequency."""
    crossing, suffix, folder = job
    process, temp, vdd, res, cap = CROSSINGS[crossing]
    frequency = CROSSING_FREQUENCIES[suffix]
    os.makedirs(folder, exist_ok=True)
    header = [spice.kit_header(process, temp, res, cap), f".include {spice.cell_netlist(CROSSING_CELLS, folder)}"]
    spice.run("crossing", crossing_deck(frequency, vdd, folder), folder=folder, header=header)
    wave = read_columns(os.path.join(folder, "crossing.txt"),
                        ["time", "tank", "d2", "clk1g", "fb", "vdig", "current", "ref_in", "ref", "ib_div2", "ib_c2c"])
    time = wave["time"]
    vdig = mean_over(time, wave["vdig"], SETTLE, time[-1])
    name = f"{crossing}{suffix}"
    figures = {f"vdig_v_{name}": vdig}
    for bias in ("ib_div2", "ib_c2c"):
        figures[f"{bias}_ua_{name}"] = 1e6 * mean_over(time, wave[bias], SETTLE, time[-1])
    tank_rises = measure.crossings(time, wave["tank"], 0, "rise")
    fb_rises = measure.crossings(time, wave["fb"], vdig / 2, "rise")
    try:
        figures[f"divide_ratio_{name}"] = measure.divide_ratio(tank_rises, fb_rises, SETTLE, CROSSING_PERIODS)
    except measure.MeasurementError as error:
        return figures, f"{name}: the chain does not divide ({error})"

    fb_rises = fb_rises[fb_rises > SETTLE]
    start, stop = fb_rises[0], fb_rises[CROSSING_PERIODS]
    clk_rises = measure.crossings(time, wave["clk1g"], vdig / 2, "rise")
    clk_falls = measure.crossings(time, wave["clk1g"], vdig / 2, "fall")
    clk_window = (clk_rises >= start) & (clk_rises <= stop)
    tank_falls = measure.crossings(time, wave["tank"], 0, "fall")
    d2_falls = measure.crossings(time, wave["d2"], 0, "fall")
    ref_in = measure.crossings(time, wave["ref_in"], REFERENCE_SWING / 2, "rise")
    ref = measure.crossings(time, wave["ref"], vdig / 2, "rise")
    figures.update({
        f"duty_pct_{name}": 100 * duty_cycle(clk_rises[clk_window], clk_falls),
        f"chain_power_mw_{name}": 1e3 * measure.average_power(time, wave["current"], vdig, start, stop),
        f"fb_delay_ps_{name}": 1e12 * causal_delay(fb_rises[:CROSSING_PERIODS + 1], [tank_falls, d2_falls, clk_rises]),
        f"ref_delay_ps_{name}": 1e12 * pulse_skew(ref_in, ref, SETTLE),
    })
    return figures, None


def crossings_main():
    root = spice.run_folder()
    jobs = [(crossing, suffix, os.path.join(root, f"crossing_{crossing}{suffix}"))
            for crossing in CROSSINGS for suffix in CROSSING_FREQUENCIES]
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(crossing_run, jobs))
    failures = []
    for figures, failure in results:
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        if failure:
            failures.append(failure)
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


def main():
    if sys.argv[1:] == ["crossings"]:
        sys.exit(crossings_main())
    vdd = spice.corner()["vdd"]
    for suffix, (frequency, amplitude, state) in CASES.items():
        for name, value in run(suffix, frequency, amplitude, state, VDIG).items():
            print(f"{name} = {value:.4g}")

    # CHAIN AGAINST ITS OWN SUPPLY
    supplies = (VDIG - SUPPLY_STEP, VDIG + SUPPLY_STEP)
    delays = [run(suffix, CASES[""][0], TANK_AMPLITUDE, None, supply)[f"fb_delay_ps{suffix}"]
              for suffix, supply in (("_supply_down", supplies[0]), ("_supply_up", supplies[1]))]
    print(f"fb_delay_ps_per_v = {supply_slope(delays, supplies):.4g}")

    for name, value in phase_path_figures(vdd).items():
        print(f"{name} = {value:.4g}")


def printed_value(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not found:
        raise BenchError(f"the run printed no {name}")
    return float(found[-1])


def phase_path_figures(vdd):
    """Supply sensitivity of the phase path on vdig, against vdd through the regulator."""
    supplies = (vdd - PATH_SUPPLY_STEP, vdd + PATH_SUPPLY_STEP)
    log = spice.run("vdig", regulated_deck(supplies))
    levels = [printed_value(log, f"vdig_{index}") for index in range(2)]
    root = spice.run_folder()
    jobs = [(supply, level, os.path.join(root, f"phase_path_{index}"))
            for index, (supply, level) in enumerate(zip(supplies, levels))]
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        paths = list(pool.map(phase_path, jobs))
    figures = {"vdig_v": float(np.mean(levels)), "vdig_mv_per_v": 1e3 * supply_slope(levels, supplies)}
    for name in ("ref_delay_ps", "ref_to_fb_ps"):
        figures[f"{name}_per_v"] = supply_slope([path[name] for path in paths], supplies)
    figures["phase_path_ps_per_v"] = supply_slope([path["up_to_dn_ps"] for path in paths], supplies)
    return figures


if __name__ == "__main__":
    main()
