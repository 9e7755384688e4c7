#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from holm import amplitude, spice, window

FREQUENCY = 2e9
STEP = 20e-12                        # 25 steps a 2 GHz cycle, the largest; ngspice takes smaller ones where its error control needs them
TANK_HENRIES = 1.8e-9                # differential, from the coil model
COIL_SHUNT = 50e-15                  # the coil model's own capacitance at each end
TANK_OHMS = 2 * np.pi * FREQUENCY * TANK_HENRIES * 10   # parallel resistance at Q of 10
# The plateaus step down, because the hold capacitor discharges at a steady
# 20 uA but charges ever more slowly as the followers approach the peak. The
# first is longer because vrep takes about 60 ns to settle after the start.
RATIOS = (1.10, 1.00, 0.90)          # tank amplitude against target, one plateau each
FIRST = 60e-9
PLATEAU = 25e-9
AVERAGE = 5e-9                       # end of each plateau, ten whole cycles
SPAN = 8e-3                          # bracket half-width about each chain tap
WIDENINGS = 5                        # the bracket doubles up to this often, to 256 mV, when the trip lies outside
SOURCES = ("vdd", "vosc")            # nodes that a source holds
BISECTIONS = 9                       # 31 uV from the narrowest bracket, 0.01 % of a 0.4 V target
BANDGAP = (1.1, 1.35)                # vbg in its working state


class BenchError(RuntimeError):
    pass


def plateaus():
    """Start and stop of each plateau, and its averaging window."""
    edges = [0.0, FIRST] + [FIRST + PLATEAU * (index + 1) for index in range(len(RATIOS) - 1)]
    return [(stop - AVERAGE, stop) for stop in edges[1:]], edges


def circuit(target, target_code, vdd, lscale):
    lines = amplitude.bias_cells(vdd, target_code)
    for port in ("icp", "ib_amp", "ib_div2", "ib_c2c", "ib_out", "ib_reg", "ib_reg_dig"):
        lines.append(f"xload_{port} {port} {port} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1")

    # TANK
    # The coil and the tank capacitance make the detector's source impedance, and
    # a sine current stands for the pair. Each plateau adds a delayed sine in phase.
    henries = TANK_HENRIES * lscale
    side = 2 / ((2 * np.pi * FREQUENCY) ** 2 * henries) - COIL_SHUNT
    lines += [
        f".include {os.path.join(spice.ROOT, 'netlist', 'coil.spice')}",
        "vosc_source vosc 0 1.5",
        "xcoil tank_p tank_n vosc coil",
        f"ctank_p tank_p 0 {side:.5g}",
        f"ctank_n tank_n 0 {side:.5g}",
    ]
    _, edges = plateaus()
    previous = 0.0
    for index, (ratio, start) in enumerate(zip(RATIOS, edges)):
        amps = (ratio - previous) * target / TANK_OHMS
        lines.append(f"idrive{index} tank_n tank_p sin(0 {amps:.6g} {FREQUENCY} {start:.6g} 0 0)")
        previous = ratio

    # DETECTOR AND COMPARATORS
    # vprobe is 0 V in the transient and moves the comparators' input in the bisection.
    lines += [
        "xpeakdet tank_p tank_n ib_det vdet vrep vdd 0 peakdet",
        "vprobe vdet_comp vdet 0",
        "xcomparators vdet_comp vrep iwin iptat ib_comp amp_hi amp_lo vdd 0 comparators",
        "camp_hi amp_hi 0 5f",
        "camp_lo amp_lo 0 5f",
    ]

    return lines


def rest_deck(circuit, nodes):
    """The rest point alone, written out as node voltages."""
    # wrnodev writes nothing when given a path, so NODES is a name in the run folder.
    return "\n".join(circuit + [
        ".option method=trap klu", ".control", "set num_threads=1",
        "op",
        "let tap = v(xcomparators.vth_hi) - v(vrep)",
        "echo tap upper $&tap",
        "let tap = v(xcomparators.vth_lo) - v(vrep)",
        "echo tap lower $&tap",
        f"wrnodev {nodes}",
        ".endc",
    ])


def deck(circuit, nodeset, vdd, stop, folder):
    # RUN
    # Every operating point starts from the rest point's node voltages, because
    # without them each one needs gmin stepping (the bandgap) and the points
    # near a trip take about 500 iterations. Each trip lies within a few mV of
    # its chain tap, so the bisection starts from a narrow bracket around the
    # tap. The comparator inputs are gates, so the input less vrep at any vprobe
    # is vprobe plus the rest offset.
    half = vdd / 2
    tran = os.path.join(folder, "transfer.txt")
    lines = circuit + nodeset + [
        ".option method=trap klu", ".control", "set num_threads=1", "set wr_singlescale",
        "op",
        "let rest = v(vdet) - v(vrep)",
        'set rest = "$&rest"',
        "echo rest $rest",
    ]
    for name, tap in (("upper", "vth_hi"), ("lower", "vth_lo")):
        lines += [f"let tap = v(xcomparators.{tap}) - v(vrep)",
                  "echo tap " + name + " $&tap",
                  f"let edge = tap - $rest - {SPAN:.6g}",
                  f'set {name}_low = "$&edge"',
                  f"let edge = tap - $rest + {SPAN:.6g}",
                  f'set {name}_high = "$&edge"']
    # A comparator wired to the wrong tap trips far from it, so the bracket
    # widens until its ends disagree.
    for name, output, rising in (("upper", "amp_hi", True), ("lower", "amp_lo", False)):
        # each op starts a new plot, so the loop keeps its values in variables
        lines += [f"set low = ${name}_low", f"set high = ${name}_high", f"set widen = {SPAN:.6g}",
                  f"repeat {WIDENINGS}",
                  "alter vprobe dc = $low", "op", f"let side = v({output}) gt {half:.6g}", 'set at_low = "$&side"',
                  "alter vprobe dc = $high", "op", f"let side = v({output}) gt {half:.6g}", 'set at_high = "$&side"',
                  "if $at_low ne $at_high",
                  "break",
                  "end",
                  "let edge = $low - $widen",
                  'set low = "$&edge"',
                  "let edge = $high + $widen",
                  'set high = "$&edge"',
                  "let edge = $widen * 2",
                  'set widen = "$&edge"',
                  "end",
                  "alter vprobe dc = $low", "op", f"let edge = v({output})", f"echo bracket {name} low $&edge",
                  "alter vprobe dc = $high", "op", f"let edge = v({output})", f"echo bracket {name} high $&edge",
                  f"repeat {BISECTIONS}",
                  "let middle = ($low + $high) / 2",
                  'set middle = "$&middle"',
                  "alter vprobe dc = $middle",
                  "op",
                  f"if v({output}) > {half:.6g}",
                  f'set {"high" if rising else "low"} = "$middle"',
                  "else",
                  f'set {"low" if rising else "high"} = "$middle"',
                  "end",
                  "end"]
        for side in ("low", "high"):
            lines += [f"let comparator = ${side} + $rest", f"echo trip {name} {side} $&comparator"]
    lines += [
        "alter vprobe dc = 0",
        f"tran {STEP} {stop:.6g} 0 {STEP}",
        "let detector = v(vdet) - v(vrep)",
        f"wrdata {tran} v(tank_p) v(tank_n) detector v(vbg)",
        ".endc",
    ]
    return "\n".join(lines), tran


def table(path, columns):
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != columns:
        raise BenchError(f"{path} has {data.shape} values, not {columns} columns")
    return data


def main():
    target, target_code = amplitude.register_target(os.environ.get("SIGNOFF_TARGET", "0.6"))
    corner = spice.corner()
    folder = spice.run_folder()
    lines = circuit(target, target_code, corner["vdd"], corner["lscale"])

    # REST POINT
    # The second run must draw the same mismatch as the first, and the taps
    # show whether it did.
    nodes = os.path.join(folder, "rest.ic")
    first = spice.run("rest", rest_deck(lines, os.path.basename(nodes)), folder=folder)
    if not os.path.isfile(nodes):
        raise BenchError(f"missing {nodes}")
    with open(nodes) as handle:
        nodeset = window.nodeset(handle.read(), SOURCES)
    _, edges = plateaus()
    text, tran_path = deck(lines, nodeset, corner["vdd"], edges[-1], folder)
    log = spice.run("window", text, folder=folder)
    for name in ("upper", "lower"):
        if abs(window.logged(log, "tap", name) - window.logged(first, "tap", name)) > 10e-6:
            raise BenchError(f"the {name} tap differs between the rest point and the run")

    # DETECTOR TRANSFER
    data = table(tran_path, 5)
    keep = np.append(data[1:, 0] != data[:-1, 0], True)
    data = data[keep]
    if not BANDGAP[0] < data[-1, 4] < BANDGAP[1]:
        raise BenchError(f"vbg is {data[-1, 4]:.3f} V at the end of the transient, not in its working state")
    windows, _ = plateaus()
    amplitudes, outputs = window.transfer(data[:, 0], data[:, 1], data[:, 2], data[:, 3], windows)
    for level, output in zip(amplitudes, outputs):
        print(f"# tank {level:.4f} V, detector {output * 1e3:.2f} mV")

    # COMPARATOR TRIPS
    half = corner["vdd"] / 2
    upper = window.trip(log, "upper", half, rising=True)
    lower = window.trip(log, "lower", half, rising=False)
    print(f"# trips at {lower * 1e3:.2f} and {upper * 1e3:.2f} mV above vrep")

    high = window.percent(window.amplitude_at(upper, amplitudes, outputs), target)
    low = window.percent(window.amplitude_at(lower, amplitudes, outputs), target)
    print(f"high_pct = {high:.3f}")
    print(f"low_pct = {low:.3f}")
    print(f"width_pct = {high - low:.3f}")

    # SHARES OF THE WINDOW
    # The comparators' own offsets against their chain taps, and the detector's
    # output at the target, for the mismatch budget.
    fit = np.polyfit(amplitudes, outputs, 2)
    print(f"detector_at_target_mv = {np.polyval(fit, target) * 1e3:.3f}")
    print(f"comparator_offset_high_mv = {(upper - window.logged(log, 'tap', 'upper')) * 1e3:.3f}")
    print(f"comparator_offset_low_mv = {(lower - window.logged(log, 'tap', 'lower')) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, BenchError, ValueError) as error:
        print(f"window bench failed: {error}", file=sys.stderr)
        sys.exit(1)
