#!/usr/bin/env python3
import concurrent.futures
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from holm import amplitude, spice

STEP = 10e-12              # 1/50 of a 2 GHz cycle
CLOCK = 10e-9              # 100 MHz reference
EDGE = 100e-12
SOURCE_OHMS = 50           # driver of every digital input and code bit
RELEASE = 20e-9            # reset released
ENABLE = 150e-9            # calibration starts once the supply, oscillator and window references have settled
CALIBRATION = 600e-9       # seven decisions, enough for two codes and a margin
TRACK_CYCLES = 32          # tracking interval of the bench's build of the logic (512 in the product)
TRACKING = 3 * TRACK_CYCLES * CLOCK + 300e-9   # three tracking decisions after settling
WINDOW = 100e-9            # amplitude window at the end of each run
SEARCH_START = 32          # reset start code, used to find the settled code
SEARCH_TIME = ENABLE + 70 * 8 * CLOCK   # every code once, the run stops early on done or fail
OFFSET = 2                 # start this many codes either side of the settled one
BAND = 4
VMID = 0.85
TUNE_OHMS = 1e3
FILTER_CAP = 2e-12         # the loop filter's share of vtune capacitance, bench side
TANK_LOAD = 40e-15         # div2 and output buffer inputs, per side
LOGIC = "build/rtl/holm_logic_fast_track.vvp"

INPUTS = ["clk", "rst_n", "enable", "track", "amp_hi", "amp_lo"] + [f"start{bit}" for bit in range(5, -1, -1)]
OUTPUTS = [f"code{bit}" for bit in range(5, -1, -1)] + ["done", "fail", "cause1", "cause0"]


class BenchError(RuntimeError):
    pass


def target_volts():
    target = float(os.environ.get("SIGNOFF_TARGET", "0.6"))
    step = (target - 0.40) / 0.05
    if not 0 <= round(step) <= 8 or abs(step - round(step)) > 1e-6:
        raise BenchError(f"target {target} V is not a register value (0.40 to 0.80 V in 50 mV steps)")
    return target, int(round(step))


# SUPPLY AND BIAS
def netlist_cells():
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not os.path.isfile(netlist):
        raise BenchError("SIGNOFF_NETLIST is not set (run through signoff)")
    return set(re.findall(r"^\.subckt\s+(\S+)", open(netlist).read().lower(), re.M))


def bias_lines(cells, vdd, target_code):
    """Bandgap, bias and regulator where they exist, bench sources where they do not."""
    lines = [f"vdd_source vdd 0 {vdd}"]
    if {"bandgap", "bias"} <= cells:
        bits = " ".join("vdd" if (target_code >> bit) & 1 else "0" for bit in range(3, -1, -1))
        lines += [
            "xbandgap vbg iptat_core vdd 0 bandgap",
            f"xbias vbg iptat_core {bits} 0 icp ib_amp ib_div2 ib_c2c ib_out ib_det ib_comp ib_reg "
            "iwin iptat vmid vcal_lo vcal_hi vref_reg vvar2 vvar1 vvar0 ib_reg_dig vdd 0 bias",
        ]
        for port in ("icp", "ib_amp", "ib_div2", "ib_c2c", "ib_out", "ib_reg_dig"):
            lines.append(f"xload_{port} {port} {port} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1")
        source = "bias cell"
    else:
        # Bench currents at their typical values until the bias cell exists.
        lines += ["iib_det vdd ib_det 20u", "iib_comp vdd ib_comp 20u",
                  f"iiwin vdd iwin {1.25e-6 * (8 + target_code):.4g}", "iiptat vdd iptat 5u",
                  "vref_source vref_reg 0 1.2", "iib_reg vdd ib_reg 20u",
                  "vvar2 vvar2 0 0.85", "vvar1 vvar1 0 0.85", "vvar0 vvar0 0 0.85"]
        source = "bench current sources"
    if "regulator" in cells:
        lines.append("xregulator vref_reg ib_reg vosc vdd 0 regulator")
        supply = "regulator"
    else:
        lines += ["vosc_source vosc_drive 0 1.5", "rvosc vosc_drive vosc 0.5", "cvosc vosc 0 1n",
                  "xload_ib_reg ib_reg ib_reg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1"]
        supply = "bench 1.5 V source"
    return lines, f"{source}, {supply}"


def drive(name, node, levels, vdd):
    """A digital input through SOURCE_OHMS, LEVELS [(time, 0 or 1)] with EDGE transitions."""
    points = [f"0 {levels[0][1] * vdd}"]
    for (time, value), (_, previous) in zip(levels[1:], levels[:-1]):
        points += [f"{time:.6g} {previous * vdd}", f"{time + EDGE:.6g} {value * vdd}"]
    return [f"v{name} {node}_drive 0 pwl({' '.join(points)})", f"r{name} {node}_drive {node} {SOURCE_OHMS}",
            f"c{name} {node} 0 5f"]


def deck(start_code, stop, cells, vdd, target_code, folder, early):
    lines, source = bias_lines(cells, vdd, target_code)
    logic = os.path.join(os.environ.get("ROOT", spice.ROOT), LOGIC)
    if not os.path.isfile(logic):
        raise BenchError(f"missing {logic} (make rtl)")

    # OSCILLATOR
    lines += [
        f".include {os.path.join(spice.ROOT, 'netlist', 'coil.spice')}",
        "xcoil tank_p tank_n vosc coil",
        f"cload_p tank_p 0 {TANK_LOAD}",
        f"cload_n tank_n 0 {TANK_LOAD}",
        f"vtune_source tune_drive 0 {VMID}",
        f"rtune tune_drive vtune {TUNE_OHMS}",
        f"cfilter vtune 0 {FILTER_CAP}",
        "xcore tank_p tank_n vosc vtune band2 band1 band0 code5 code4 code3 code2 code1 code0 vvar2 vvar1 vvar0 0 vco_core",
    ]
    for bit in range(3):
        lines += drive(f"band{bit}", f"band{bit}", [(0, (BAND >> bit) & 1)], vdd)

    # DETECTOR AND COMPARATORS
    lines += [
        "xpeakdet tank_p tank_n ib_det vdet vrep vdd 0 peakdet",
        "xcomparators vdet vrep iwin iptat ib_comp amp_hi amp_lo vdd 0 comparators",
    ]

    # LOGIC
    lines += [f"vclk clk_drive 0 pulse(0 {vdd} {CLOCK / 2} {EDGE} {EDGE} {CLOCK / 2 - EDGE} {CLOCK})",
              f"rclk clk_drive clk {SOURCE_OHMS}", "cclk clk 0 5f"]
    lines += drive("rst", "rst_n", [(0, 0), (RELEASE, 1)], vdd)
    lines += drive("enable", "enable", [(0, 0), (ENABLE, 1)], vdd)
    lines += drive("track", "track", [(0, 1)], vdd)
    for bit in range(6):
        lines += drive(f"start{bit}", f"start{bit}", [(0, (start_code >> bit) & 1)], vdd)
    digital_in = " ".join(f"d_{name}" for name in INPUTS)
    digital_out = " ".join(f"d_{name}" for name in OUTPUTS)
    lines += [
        f"abridge_in [{' '.join(INPUTS)}] [{digital_in}] bridge_in",
        f"alogic [{digital_in}] [{digital_out}] logic",
        f"abridge_out [{' '.join(f'd_{name}' for name in OUTPUTS[:6])}] "
        f"[{' '.join(f'{name}_drive' for name in OUTPUTS[:6])}] bridge_out",
        # Half the supply on both thresholds, so Icarus never sees x on a slow edge.
        f".model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{logic}\"] delay=100p",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p",
    ]
    for bit in range(6):
        lines.append(f"rcode{bit} code{bit}_drive code{bit} {SOURCE_OHMS}")
    lines += [
        "abridge_flags [d_done d_fail] [done fail] bridge_out",
        "cdone done 0 5f",
        "cfail fail 0 5f",
    ]

    # RUN
    events = os.path.join(folder, "events.txt")
    waves = os.path.join(folder, "tank.txt")
    lines += [
        # A 20 mV kick with vosc held at its regulated value, because the coil
        # shorts the tank to vosc in the operating point and a larger kick
        # knocks the regulator out for hundreds of nanoseconds.
        ".ic v(vosc)=1.5 v(tank_p)=1.52",
        ".option method=trap",
        ".save v(tank_p) v(tank_n) v(done) v(fail)",
        ".control",
        "set num_threads=1",
    ]
    if early:
        # A search run stops on done or fail and measures no amplitude, because linearize
        # would pad the stopped run out to the planned stop time.
        lines += [f"stop when v(done) > {vdd / 2}", f"stop when v(fail) > {vdd / 2}",
                  f"tran {STEP} {stop} 0 {STEP}", f"eprint {digital_out} > {events}", ".endc"]
        return "\n".join(lines), source, events, None
    first = int(round((stop - WINDOW) / STEP))
    last = int(round(stop / STEP))
    lines += [
        f"tran {STEP} {stop} 0 {STEP}",
        f"eprint {digital_out} > {events}",
        "linearize v(tank_p) v(tank_n)",
        f"let window_time = time[{first},{last}]",
        f"let window_p = v(tank_p)[{first},{last}]",
        f"let window_n = v(tank_n)[{first},{last}]",
        "setplot new",
        "let time = tran2.window_time",
        "let tank_p = tran2.window_p",
        "let tank_n = tran2.window_n",
        "setscale time",
        "set wr_singlescale",
        f"wrdata {waves} tank_p tank_n",
        ".endc",
    ]
    return "\n".join(lines), source, events, waves


def read_events(path, names):
    """Digital outputs of the logic from eprint: times and a row of 0/1 values for each change."""
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == len(names) + 1 and re.match(r"^[0-9.eE+-]+$", fields[0]):
                rows.append(fields)
    if not rows:
        raise BenchError(f"no logic events in {path}")
    times = np.array([float(row[0]) for row in rows])
    states = [[field[0] for field in row[1:]] for row in rows]
    return times, states


def run(label, start_code, stop, cells, vdd, target, target_code, early=False):
    folder = os.path.join(spice.run_folder(), label)
    os.makedirs(folder, exist_ok=True)
    text, source, events, waves = deck(start_code, stop, cells, vdd, target_code, folder, early)
    spice.run(label, text, folder=folder)

    times, states = read_events(events, OUTPUTS)
    settled = [index for index, state in enumerate(states) if all(value in "01" for value in state[:6])]
    if not settled:
        raise BenchError(f"{label}: the code never became known")
    times = times[settled]
    bits = np.array([[int(value) for value in states[index][:6]] for index in settled])
    codes = amplitude.codes_from_bits(bits, 0.5)
    flags = {name: states[settled[-1]][OUTPUTS.index(name)] for name in ("done", "fail", "cause1", "cause0")}
    done = [position for position, index in enumerate(settled) if states[index][OUTPUTS.index("done")] == "1"]

    result = {"times": times, "codes": codes, "flags": flags, "first_done": done[0] if done else None,
              "source": source, "end": stop}
    if waves:
        if not os.path.isfile(waves):
            raise BenchError(f"{label}: missing {waves}")
        data = np.loadtxt(waves, ndmin=2)
        if data.shape[0] < 100 or data.shape[1] < 3 or abs(data[-1, 0] - stop) > 2 * STEP:
            raise BenchError(f"{label}: the amplitude window in {waves} is short or misplaced")
        result["amplitude"] = amplitude.peak_amplitude(data[:, 0], data[:, 1], data[:, 2], stop - WINDOW, stop)
        result["error"] = amplitude.error_pct(result["amplitude"], target)
    return result


def calibrate(start, centre, cells, vdd, target, target_code):
    if not 0 <= start <= 63:
        raise BenchError(f"start code {start} is outside the array")
    result = run(f"start{start}", start, ENABLE + CALIBRATION + TRACKING, cells, vdd, target, target_code)
    trace = " ".join(str(code) for code in result["codes"])
    print(f"# start {start}: codes {trace}, flags {result['flags']}, "
          f"amplitude {result['amplitude']:.4f} V, error {result['error']:.2f} %")
    if result["first_done"] is None:
        raise BenchError(f"start {start}: done was never asserted, flags {result['flags']}")
    settled = result["times"][result["first_done"]]
    if settled + TRACK_CYCLES * CLOCK > result["end"]:
        raise BenchError(f"start {start}: settled at {settled * 1e9:.0f} ns, too late for a tracking decision")
    result["reversals"] = amplitude.count_reversals(result["codes"][result["first_done"]:])
    result["final"] = int(result["codes"][-1])
    return result


def main():
    target, target_code = target_volts()
    vdd = spice.corner()["vdd"]
    cells = netlist_cells()
    missing = {"vco_core", "peakdet", "comparators"} - cells
    if missing:
        raise BenchError(f"cells missing from the netlist: {sorted(missing)}")

    search = run("search", SEARCH_START, SEARCH_TIME, cells, vdd, target, target_code, early=True)
    print(f"# supplies and currents from the {search['source']}")
    trace = " ".join(str(code) for code in search["codes"])
    print(f"# search from {SEARCH_START}: codes {trace}, flags {search['flags']}")
    if search["flags"]["done"] != "1":
        raise BenchError(f"no settled code from {SEARCH_START}")
    centre = int(search["codes"][-1])

    starts = (centre - OFFSET, centre + OFFSET)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda start: calibrate(start, centre, cells, vdd, target, target_code), starts))

    errors = [result["error"] for result in results]
    worst = amplitude.worst(errors)
    print(f"error_pct = {worst:.3f}")
    print(f"reversals = {max(result['reversals'] for result in results)}")
    print(f"settled_code = {centre}")
    print(f"final_code_low_start = {results[0]['final']}")
    print(f"final_code_high_start = {results[1]['final']}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, BenchError, ValueError) as error:
        print(f"amplitude bench failed: {error}", file=sys.stderr)
        sys.exit(1)
