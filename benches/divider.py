#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from holm import measure, spice

TANK_COMMON_MODE = 1.50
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

PHASES = [f"phase{index}" for index in range(5)]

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

Xdiv2 tank_p tank_n ib_div2 d2_p d2_n vdd vss div2
Xc2c d2_p d2_n ib_c2c clk1g vdd vss c2c
Xdiv10 clk1g fb phase4 phase3 phase2 phase1 phase0 vdd vss div10
Cfb fb 0 {FB_LOAD}
Cphase0 phase0 0 {PHASE_LOAD}
Cphase1 phase1 0 {PHASE_LOAD}
Cphase2 phase2 0 {PHASE_LOAD}
Cphase3 phase3 0 {PHASE_LOAD}
Cphase4 phase4 0 {PHASE_LOAD}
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


def read_columns(path, names, min_rows=2):
    if not os.path.isfile(path):
        raise BenchError(f"missing table {path}")
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < min_rows or data.shape[1] != len(names):
        raise BenchError(f"unexpected table {path}: {header}")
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


def main():
    vdd = spice.corner()["vdd"]
    for suffix, (frequency, amplitude, state) in CASES.items():
        for name, value in run(suffix, frequency, amplitude, state, vdd).items():
            print(f"{name} = {value:.4g}")

    # supply sensitivity of the feedback delay, for the supply spur
    delays = []
    for suffix, supply in (("_supply_up", vdd + SUPPLY_STEP), ("_supply_down", vdd - SUPPLY_STEP)):
        figures = run(suffix, CASES[""][0], TANK_AMPLITUDE, None, supply)
        delays.append(figures[f"fb_delay_ps{suffix}"])
    print(f"fb_delay_ps_per_v = {(delays[0] - delays[1]) / (2 * SUPPLY_STEP):.4g}")


if __name__ == "__main__":
    main()
