#!/usr/bin/env python3
import concurrent.futures
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from holm import amplitude, band as holm_band, spice

STEP = 20e-12              # 25 steps a 2 GHz cycle, the largest; ngspice takes smaller ones where its error control needs them
CLOCK = 10e-9              # 100 MHz reference
EDGE = 100e-12
SOURCE_OHMS = 50           # driver of every digital input and code bit
RELEASE = 20e-9            # reset released
VMID = 0.85
TUNE_OHMS = 1e3
FILTER_CAP = 2e-12         # the loop filter's share of vtune capacitance, bench side
TANK_LOAD = 40e-15         # div2 and output buffer inputs, per side
DIVIDER_TARGET = 0.4       # div2 is simulated, and its count checked, at this target
MINIMUM_AMPLITUDE = 0.35   # div2 must divide at every sweep plateau from here up
COUNT_WINDOW = 20e-9       # div2 count at the end of each sweep plateau
CLOCK_BIAS = 1.04          # div2's clock common mode, 0.69 of vdig
LOGIC = "build/rtl/holm_logic_fast_track.vvp"
TRACK_CYCLES = 8           # tracking interval of that build of the logic (512 in the product)

# SWEEP
# The oscillator starts at the top code, and the code then steps down every
# PLATEAU, so the detector always settles by discharge, which is fast.
SWEEP_CODES = (63, 55, 47, 39, 31, 23, 15, 7, 0)
SWEEP_START = 150e-9       # oscillator start at the first code
PLATEAU = 40e-9
AVERAGE = 5e-9             # end of each plateau, ten whole cycles
# A window edge is interpolated between sweep codes to about half a code, and
# reads low because the detector is still discharging at the end of each
# plateau: the upper edge up to three codes (tt, 0.6 V) and the lower one up
# to 4.5 (ss, 0.8 V), where the run from below takes one of its three spare
# decisions.
BELOW, ABOVE = 0.5, 3.0    # codes either side of a predicted edge
# The margins still move at each plateau's end, so three means EXTRAPOLATION
# apart also give where they are heading. Over the nine pairs those settled
# edges read the lower edge up to 4.5 codes low and never high, and the upper
# edge up to 2.3 codes high and never low, so a start moves in by at most
# its plain margin less SPREAD.
EXTRAPOLATION = 6e-9
SPREAD = 1.0
OFFSET = 2                 # starts this many codes outside the window

# CALIBRATION
# The window references (vth_hi and vth_lo less vrep) move while vosc rings
# after the oscillator starts and the code leaves the logic's reset value.
# They settle last near the top of the array at ss. With calibration enabled
# at 350 ns they moved 0.98 mV in the next 100 ns at ss, 0.8 V and code 63,
# and 0.36 mV at ss, 0.6 V and code 42, against 0.5 mV. Each run checks that
# they hold still after ENABLE until the first step. In the product
# calibration begins after the sequencer's wait (128 cycles) and band search,
# over 4 us after start. A run stops once it has tracked for one decision
# after done.
ENABLE = 400e-9
DECISION = 14 * CLOCK      # the logic's calibration interval
SETTLING = 100e-9          # the first decision comes 145 ns after ENABLE
SETTLING_LIMIT = 0.5e-3    # largest movement of a reference over SETTLING after ENABLE
WINDOW = 50e-9             # amplitude window at the end of each run, 100 cycles

INPUTS = ["clk", "rst_n", "enable", "track", "amp_hi", "amp_lo"] + [f"start{bit}" for bit in range(5, -1, -1)]
OUTPUTS = [f"code{bit}" for bit in range(5, -1, -1)] + ["done", "fail", "cause1", "cause0"]


class BenchError(RuntimeError):
    pass


def netlist_cells():
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not os.path.isfile(netlist):
        raise BenchError("SIGNOFF_NETLIST is not set (run through signoff)")
    return set(re.findall(r"^\.subckt\s+(\S+)", open(netlist).read().lower(), re.M))


# SUPPLY AND BIAS
def bias_lines(vdd, target_code, divider):
    lines = amplitude.bias_cells(vdd, target_code) + ["xregulator vref_reg ib_reg vosc vdd 0 regulator"]
    loads = ["icp", "ib_amp", "ib_out"]
    if divider:
        lines.append("xregulator_dig vref_reg ib_reg_dig vdig vdd 0 regulator")
    else:
        loads += ["ib_div2", "ib_c2c", "ib_reg_dig"]
    for port in loads:
        lines.append(f"xload_{port} {port} {port} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1")
    return lines


def drive(name, node, levels, vdd):
    """A digital input through SOURCE_OHMS, LEVELS [(time, 0 or 1)] with EDGE transitions."""
    points = [f"0 {levels[0][1] * vdd}"]
    for (time, value), (_, previous) in zip(levels[1:], levels[:-1]):
        if value != previous:
            points += [f"{time:.6g} {previous * vdd}", f"{time + EDGE:.6g} {value * vdd}"]
    return [f"v{name} {node}_drive 0 pwl({' '.join(points)})", f"r{name} {node}_drive {node} {SOURCE_OHMS}",
            f"c{name} {node} 0 5f"]


def deck(codes, enable, stop, vdd, target_code, divider, band, folder):
    """The oscillator, detector, comparators and logic, in BAND.

    CODES is [(time, start code)], applied while enable is low, and ENABLE the
    time at which calibration is enabled (None keeps it low).
    """
    lines = bias_lines(vdd, target_code, divider)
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
        lines += drive(f"band{bit}", f"band{bit}", [(0, (band >> bit) & 1)], vdd)
    if divider:
        lines += [
            "xdiv2 tank_p tank_n ib_div2 d2_p d2_n vdig 0 div2",
            "xc2c d2_p d2_n ib_c2c clk1g vdig 0 c2c",
            "cclk1g clk1g 0 5f",
            # The kit's xhigh_po model loses resistance at some hundred volts, and
            # the operating point once put div2's clock bias, held only by two such
            # resistors, at 492 V with the clock pairs fully on. The nodeset keeps
            # the solver at the real level.
            f".nodeset v(xdiv2.clk_cm)={CLOCK_BIAS}",
        ]

    # DETECTOR AND COMPARATORS
    lines += [
        "xpeakdet tank_p tank_n ib_det vdet vrep vdd 0 peakdet",
        "xcomparators vdet vrep iwin iptat ib_comp amp_hi amp_lo vdd 0 comparators",
    ]

    # LOGIC
    lines += [f"vclk clk_drive 0 pulse(0 {vdd} {CLOCK / 2} {EDGE} {EDGE} {CLOCK / 2 - EDGE} {CLOCK})",
              f"rclk clk_drive clk {SOURCE_OHMS}", "cclk clk 0 5f"]
    lines += drive("rst", "rst_n", [(0, 0), (RELEASE, 1)], vdd)
    lines += drive("enable", "enable", [(0, 0)] + ([(enable, 1)] if enable is not None else []), vdd)
    lines += drive("track", "track", [(0, 1)], vdd)
    for bit in range(6):
        lines += drive(f"start{bit}", f"start{bit}", [(time, (code >> bit) & 1) for time, code in codes], vdd)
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
    lines += ["abridge_flags [d_done d_fail] [done fail] bridge_out", "cdone done 0 5f", "cfail fail 0 5f"]

    # RUN
    # A 20 mV kick with vosc held at its regulated value, because the coil
    # shorts the tank to vosc in the operating point and a larger kick knocks
    # the regulator out for hundreds of nanoseconds.
    events = os.path.join(folder, "events.txt")
    waves = os.path.join(folder, "waves.txt")
    signals = ["tank_p", "tank_n", "vdet", "vrep", "xcomparators.vth_hi", "xcomparators.vth_lo"]
    if divider:
        signals += ["d2_p", "d2_n", "xdiv2.clk_cm"]
    lines += [
        ".ic v(vosc)=1.5 v(tank_p)=1.52",
        ".option method=trap klu",
        ".save " + " ".join(f"v({name})" for name in signals) + " v(done) v(fail)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    if enable is None:
        lines.append(f"tran {STEP} {stop:.6g} 0 {STEP}")
    else:
        # Stop on fail, or one tracking decision and the amplitude window after done.
        lines += [
            f"stop when v(fail) > {vdd / 2}",
            f"stop when v(done) > {vdd / 2}",
            f"tran {STEP} {stop:.6g} 0 {STEP}",
            "let settled = time[length(time) - 1]",
            f"let end = settled + {TRACK_CYCLES * CLOCK + 3 * CLOCK + WINDOW:.6g}",
            "echo run end $&end",
            "delete all",
            f"stop when v(fail) > {vdd / 2}",
            "stop when time > $&end",
            f"if settled < {stop - STEP:.6g}",
            "resume",
            "end",
        ]
    lines += [
        f"eprint {digital_out} > {events}",
        f"wrdata {waves} " + " ".join(f"v({name})" for name in signals),
        ".endc",
    ]
    return "\n".join(lines), events, waves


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


def read_waves(path, columns):
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != columns + 1:
        raise BenchError(f"{path} is short or misshapen")
    keep = np.append(data[1:, 0] != data[:-1, 0], True)
    return data[keep]


def simulate(label, codes, enable, stop, vdd, target_code, divider, band):
    folder = os.path.join(spice.run_folder(), label)
    os.makedirs(folder, exist_ok=True)
    text, events, waves = deck(codes, enable, stop, vdd, target_code, divider, band, folder)
    spice.run(label, text, folder=folder)
    times, states = read_events(events, OUTPUTS)
    data = read_waves(waves, 9 if divider else 6)
    if enable is None and abs(data[-1, 0] - stop) > 2 * STEP:
        raise BenchError(f"{label}: the run ended at {data[-1, 0] * 1e9:.1f} ns, not {stop * 1e9:.1f} ns")
    if divider:
        low, high = amplitude.value_range("div2 clock bias", data[:, 9])
        if low < 0 or high > vdd:
            raise BenchError(f"{label}: div2's clock bias runs from {low:.3f} to {high:.3f} V, outside the "
                             f"0 to {vdd} V supply (false operating point)")
    return times, states, data


def check_division(label, time, data, start, stop):
    """Tank and div2 cycles from START to STOP, which must come in exactly two to one."""
    tank, divided = amplitude.division_counts(time, data[:, 1] - data[:, 2], data[:, 7] - data[:, 8], start, stop)
    print(f"# {label}: {tank} tank cycles and {divided} div2 cycles from {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    if not amplitude.divides_by_two(tank, divided):
        raise BenchError(f"{label}: div2 gives {divided} cycles for {tank} tank cycles")
    return tank / divided


# SWEEP OF AMPLITUDE AGAINST CODE
def sweep(vdd, target, target_code, divider, band):
    """The codes inside the window, predicted from the comparators' margins at each sweep code."""
    plateaus = [(0.0, SWEEP_CODES[0])] + [(SWEEP_START + PLATEAU * index, code)
                                          for index, code in enumerate(SWEEP_CODES[1:])]
    stop = SWEEP_START + PLATEAU * (len(SWEEP_CODES) - 1)
    _, _, data = simulate("sweep", plateaus, None, stop, vdd, target_code, divider, band)
    time = data[:, 0]
    ends = [start for start, _ in plateaus[1:]] + [stop]
    def margin(column, end):
        inside = (time >= end - AVERAGE) & (time <= end)
        return float(np.mean(data[inside, 3] - data[inside, column]))

    rows = []
    for (_, code), end in zip(plateaus, ends):
        level = amplitude.peak_amplitude(time, data[:, 1], data[:, 2], end - AVERAGE, end)
        plain = [margin(column, end) for column in (5, 6)]
        settled = [amplitude.settled_value(*(margin(column, end - index * EXTRAPOLATION) for index in (2, 1, 0)))
                   for column in (5, 6)]
        rows.append((code, *plain, *settled))
        print(f"# sweep code {code}: amplitude {level:.4f} V ({amplitude.error_pct(level, target):+.1f} %), "
              f"vdet less vth_hi {plain[0] * 1e3:+.1f} mV, less vth_lo {plain[1] * 1e3:+.1f} mV, "
              f"heading for {settled[0] * 1e3:+.1f} and {settled[1] * 1e3:+.1f} mV")
        if divider and level >= MINIMUM_AMPLITUDE:
            check_division(f"sweep code {code}", time, data, end - COUNT_WINDOW, end)
    codes, plain_hi, plain_lo, settled_hi, settled_lo = (np.array(column) for column in zip(*rows))
    # The upper edge can lie above the array's top code (ss, 0.8 V), where
    # the upper comparator never trips.
    plain = (amplitude.crossing_code(codes, plain_lo),
             None if np.all(plain_hi < 0) else amplitude.crossing_code(codes, plain_hi))
    # Settled margins that do not cross zero once leave the plain edges alone.
    settled = []
    for margins in (settled_lo, settled_hi):
        try:
            settled.append(amplitude.crossing_code(codes, margins))
        except ValueError:
            settled.append(None)
    return plain, tuple(settled)


# CALIBRATION FROM ONE SIDE
def calibrate(label, start, steps, required, vdd, target, target_code, divider, band):
    if not 0 <= start <= 63:
        raise BenchError(f"{label}: start code {start} is outside the array")
    # three decisions to spare: at ss and 0.8 V the lower edge read four codes low
    longest = ENABLE + 2 * CLOCK + (max(steps, 1) + 3) * DECISION + TRACK_CYCLES * CLOCK + 3 * CLOCK + WINDOW
    times, states, data = simulate(label, [(0.0, start)], ENABLE, longest, vdd, target_code, divider, band)
    return assess(label, start, required, times, states, data, target, divider)


def assess(label, start, required, times, states, data, target, divider):
    """The figures of one calibration run from its logic events and waveforms."""
    stop = data[-1, 0]

    settled = [index for index, state in enumerate(states) if all(value in "01" for value in state[:6])]
    if not settled:
        raise BenchError(f"{label}: the code never became known")
    times = times[settled]
    table = [[int(value) if value in "01" else -1 for value in states[index]] for index in settled]
    codes = amplitude.codes_from_bits(np.array([row[:6] for row in table]), 0.5)
    done = np.array([row[6] for row in table])
    fail = np.array([row[7] for row in table])
    cause = np.array([2 * row[8] + row[9] for row in table])
    trace = " ".join(str(code) for code in amplitude.code_steps(codes))
    print(f"# {label} from {start}: codes {trace}, done {int(done[-1])}, fail {int(fail[-1])}, cause {int(cause[-1])}")

    if np.any(fail == 1):
        raise BenchError(f"{label}: the logic raised fail (cause {int(cause[fail == 1][0])})")
    first = np.flatnonzero(done == 1)
    if first.size == 0:
        raise BenchError(f"{label}: done was never asserted")
    settled_time, settled_code = times[first[0]], int(codes[first[0]])
    if settled_time + TRACK_CYCLES * CLOCK + 2 * CLOCK > stop - WINDOW:
        raise BenchError(f"{label}: settled at {settled_time * 1e9:.0f} ns, and the run ended at "
                         f"{stop * 1e9:.0f} ns before a tracking decision")
    if abs(settled_code - start) < required:
        raise BenchError(f"{label}: started {abs(settled_code - start)} codes from where it settled, not {required}")

    # Window references at ENABLE against SETTLING later, while the code still
    # holds its start. They cannot be compared with the end of the run, because
    # they move about 1 mV with the amplitude between codes 8 and 13 at 0.4 V.
    time = data[:, 0]
    drift = 0.0
    for column in (5, 6):
        reference = data[:, column] - data[:, 4]
        at_enable = (time >= ENABLE - AVERAGE) & (time <= ENABLE)
        later = (time >= ENABLE + SETTLING - AVERAGE) & (time <= ENABLE + SETTLING)
        drift = max(drift, abs(float(np.mean(reference[at_enable]) - np.mean(reference[later]))))
    if drift > SETTLING_LIMIT:
        raise BenchError(f"{label}: a window reference moved {drift * 1e3:.2f} mV in the {SETTLING * 1e9:.0f} ns "
                         "after enable, before the first step")

    level = amplitude.peak_amplitude(time, data[:, 1], data[:, 2], stop - WINDOW, stop)
    result = {
        "error": amplitude.error_pct(level, target),
        "reversals": amplitude.direction_changes(codes, done, cause),
        "settled": settled_code,
        "final": int(codes[-1]),
        "drift": drift,
    }
    print(f"# {label}: settled at code {settled_code} at {settled_time * 1e9:.0f} ns, final code {result['final']}, "
          f"amplitude {level:.4f} V, error {result['error']:+.2f} %, references moved {drift * 1e3:.2f} mV")

    if divider:
        result["division"] = check_division(label, time, data, stop - WINDOW, stop)
    return result


def run_jobs(jobs):
    """Runs (name, deck, folder) jobs, two at a time."""
    def one(job):
        name, text, folder = job
        os.makedirs(folder, exist_ok=True)
        return spice.run(name, text, folder=folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, jobs))


def starts(lowest, highest, settled=(None, None)):
    """The two start codes, OFFSET codes outside the predicted window where the array has room.

    LOWEST and HIGHEST are the window's edges read at the plateaus' ends, and
    SETTLED the edges from where the margins were heading (None where the
    sweep gave none). The start below is placed OFFSET codes under the higher
    of the plain edge less BELOW and the settled edge less SPREAD, and the
    start above OFFSET codes over the lower of the plain edge plus ABOVE and
    the settled edge plus SPREAD, or at the array's end where it has no room.
    A settled upper edge that does not lie above the plain one moved nothing,
    so the plain bound holds there.
    Each run must then settle OFFSET or more codes from its start, except
    one that starts at the array's end because the window reaches within
    OFFSET codes of it (or beyond, highest None): there the logic must hold
    the end code or step inwards. Returns (code, required) for each side.
    """
    if lowest > 63:
        raise BenchError(f"the window's lower edge lies above the array (code {lowest:.2f})")
    edge = lowest - BELOW if settled[0] is None else max(lowest - BELOW, min(settled[0], lowest + ABOVE) - SPREAD)
    if int(np.ceil(lowest)) - OFFSET < 0:
        below = (0, 0)
    else:
        below = (max(int(np.ceil(edge)) - OFFSET, 0), OFFSET)
    if highest is None or int(np.floor(highest)) + OFFSET > 63:
        above = (63, 0)
    else:
        edge = highest + ABOVE
        if settled[1] is not None and settled[1] > highest:
            edge = min(edge, settled[1] + SPREAD)
        above = (min(int(np.floor(edge)) + OFFSET, 63), OFFSET)
    return below, above


def main():
    target, target_code = amplitude.register_target(os.environ.get("SIGNOFF_TARGET", "0.6"))
    vdd = spice.corner()["vdd"]
    cells = netlist_cells()
    divider = abs(target - DIVIDER_TARGET) < 1e-6
    needed = {"vco_core", "peakdet", "comparators", "regulator", "bias", "bandgap"} | ({"div2", "c2c"} if divider else set())
    if needed - cells:
        raise BenchError(f"cells missing from the netlist: {sorted(needed - cells)}")

    # LOCK BAND
    # Calibration runs in the band that band search leaves at this corner.
    band, frequencies = holm_band.lock_band(vdd, os.path.join(spice.run_folder(), "band"), run_jobs)
    print("# core at vmid: " + ", ".join(f"band {b} {f / 1e9:.4f} GHz" for b, f in sorted(frequencies.items())))
    print(f"# lock band {band}")

    plain, settled = sweep(vdd, target, target_code, divider, band)
    (low_start, low_required), (high_start, high_required) = starts(*plain, settled)
    lowest, highest = plain
    top = "above code 63" if highest is None else f"{highest:.2f}"
    print(f"# window predicted from code {lowest:.2f} to {top} (settled margins "
          + " to ".join("none" if edge is None else f"{edge:.2f}" for edge in settled)
          + f"), starts {low_start} and {high_start}")
    for side, start, required in (("below", low_start, low_required), ("above", high_start, high_required)):
        if required == 0:
            print(f"# from {side}: the window reaches within {OFFSET} codes of the array's end, so the run starts "
                  f"at code {start} and must hold it or step inwards")

    inner_top = 63 if highest is None else highest
    runs = (("from_below", low_start, int(np.ceil(lowest + ABOVE)) - low_start, low_required),
            ("from_above", high_start, high_start - int(np.floor(inner_top - BELOW)), high_required))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda run: calibrate(*run, vdd, target, target_code, divider, band), runs))

    print(f"error_pct = {amplitude.worst([result['error'] for result in results]):.3f}")
    print(f"reversals = {max(result['reversals'] for result in results)}")
    print(f"settled_code_from_below = {results[0]['settled']}")
    print(f"settled_code_from_above = {results[1]['settled']}")
    print(f"reference_drift_mv = {max(result['drift'] for result in results) * 1e3:.3f}")
    print(f"lock_band = {band}")
    if divider:
        print(f"div2_ratio = {results[0]['division']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, BenchError, ValueError, holm_band.BandError) as error:
        print(f"amplitude bench failed: {error}", file=sys.stderr)
        sys.exit(1)
