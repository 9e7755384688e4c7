"""Short block benches at the corner, fitted into the loop model's parameters."""
import concurrent.futures
import os
import re

import numpy as np
from scipy import optimize

from holm import measure, model, operating, pump, spice, spurs

VMID = 0.85
SWEEP = [0.40, 0.50, 0.60, 0.70, 0.80, 0.90, 1.00, 1.10, 1.20, 1.30]
BANDS = range(8)
TAIL_CODE = 32
TANK_LOAD = 90e-15          # div2, outbuf and peakdet inputs with wiring, per side
FILTER_SHARE = 2e-12        # bench-side capacitor on vtune in the oscillator runs
OSC_STEP = 10e-12           # 1/50 of a 2 GHz cycle
OSC_START = 30e-9
OSC_SETTLE = 6e-9
OSC_WINDOW = 6e-9
INJECT_AMPS = 10e-6
INJECT_WIDTH = 10e-9
EDGE = 100e-12
CAP_FREQUENCY = 2.5e6       # near crossover
# fb minus ref, one a reference cycle, each skew held for two cycles. The
# pump's bias nodes and its matching loop settle over about 100 ns after the
# first pulse, so the run opens with PFD_ALIGNED aligned cycles, reads the
# aligned charge over the last PFD_READ of them and fails while those still
# move against the PFD_READ before them. At cycle 28 the last four moved by
# 0.002 to 0.027 fC against the four before, at tt, ss and ff and at all
# three vtune points, where the gate allows 0.085 fC at 566 uA; at cycle 24
# the ss run at the lower point moved by 0.089 fC (model note).
PFD_ALIGNED = 28
PFD_READ = 4
PFD_SKEWS = [0] * PFD_ALIGNED + [10e-12, 10e-12, -10e-12, -10e-12, 30e-12, 30e-12, -30e-12, -30e-12,
                                 100e-12, 100e-12, -100e-12, -100e-12]
PFD_LEAD = PFD_ALIGNED - PFD_READ
PFD_MOVE = 0.15e-12         # a tenth of the pump's 1.5 ps offset budget, in seconds of icp
PFD_STEP = 10e-12
PFD_ENABLE = 1e-9
TANK_AMPLITUDE = 0.6        # differential peak at the reset target
DIVIDER_RUN = 56e-9
VDIG = 1.5                  # the second regulator's output, as vosc


class BlockError(RuntimeError):
    pass


# TOP LEVEL
def _farads(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    suffix = text[-1].lower()
    return float(text[:-1]) * scale[suffix] if suffix in scale else float(text)


def top_level_routes(statements=None):
    """The top level's estimated wire loads, in farads by net."""
    routes = {}
    for statement in statements or spurs.top_level_lines():
        words = statement.split()
        if words[0].lower().startswith("cw_") and len(words) == 4 and words[2] == "vss":
            routes[words[1]] = _farads(words[3])
    return routes


def vdig_lines(statements=None):
    """The vdig regulator and its bleed resistors as the top level has them."""
    chosen = []
    for statement in statements or spurs.top_level_lines():
        words = statement.split()
        if words[0].lower() == "xregulator_dig" or words[0].lower().startswith("xbleed"):
            chosen.append(" ".join("0" if word == "vss" else word for word in words))
    if not any(line.lower().startswith("xregulator_dig") for line in chosen):
        raise BlockError("no vdig regulator in the top level")
    return chosen


ROUTES = top_level_routes()
WIRE_REF = ROUTES["ref"]
WIRE_FB = ROUTES["fb"]
WIRE_VTUNE = ROUTES["vtune"]
# The pump's drivers switch above the middle of the PFD's swing, so the slope
# on these nets moves the aligned-edge charge by about 8 fC for 10 fF on up or dnb.
PFD_OUTPUTS = ("up", "upb", "dn", "dnb")


def pfd_output_loads():
    return [f"cw_{net} {net} 0 {ROUTES[net]:.6g}" for net in PFD_OUTPUTS]


def phase_supply_lines(vdd):
    """Sources or the regulator for the phase path's and the PFD's rails, as the top level gives them."""
    rails = {phase_path_supply(vdd)[0], pfd_supply(vdd)[0]} - {"vdd"}
    if rails - {"vdig"}:
        raise BlockError(f"unexpected phase path rails {rails}")
    return vdig_lines() if rails else []


def _top_level_supply(instance, words_expected, position, vdd):
    """The node and level that the top level gives INSTANCE, whose supply is word POSITION of its line."""
    with open(os.path.join(spice.ROOT, "netlist", "pll.spice")) as handle:
        text = handle.read()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == instance:
            if len(words) != words_expected:
                raise BlockError(f"unexpected {instance} instance: {line}")
            return ("vdig", VDIG) if words[position] == "vdig" else ("vdd", vdd)
    raise BlockError(f"no {instance} instance in the top level")


def phase_path_supply(vdd):
    """The node and level that the top level gives refbuf and the dividers."""
    return _top_level_supply("xrefbuf", 6, 3, vdd)


def pfd_supply(vdd):
    """The node and level that the top level gives the PFD."""
    return _top_level_supply("xpfd", 11, 8, vdd)


def deck_text(parts):
    """One deck from its (netlist lines, control lines)."""
    netlist, control = parts
    return "\n".join(netlist + control)


# RUNNING
def _simulate(job):
    name, body, folder = job
    os.makedirs(folder, exist_ok=True)
    spice.run(name, body, folder=folder)
    return spice.read_table(os.path.join(folder, "waves"))


def _run_all(jobs, workers):
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_simulate, jobs))


def _bits(prefix, value, width, vdd):
    return [f"v{prefix}{index} {prefix}{index} 0 {vdd * ((value >> index) & 1)}" for index in range(width)]


def _bias_lines(vdd, target=4, regulated=False):
    """Bandgap and bias cells at the corner, with every output it does not use loaded by a diode.

    REGULATED leaves ib_reg_dig to the vdig regulator.
    """
    lines = [
        "xbandgap vbg iptat_bg vdd 0 bandgap",
        "xbias vbg iptat_bg target3 target2 target1 target0 ref_fast icp ib_amp ib_div2 ib_c2c ib_out ib_det "
        "ib_comp ib_reg iwin iptat vmid vcal_lo vcal_hi vref_reg vvar2 vvar1 vvar0 ib_reg_dig vdd 0 bias",
        "vref_fast ref_fast 0 0",
    ]
    lines += _bits("target", target, 4, vdd)
    loads = ("ib_div2", "ib_c2c", "ib_out", "ib_det", "ib_comp", "ib_reg", "iwin", "iptat")
    for port in loads + (() if regulated else ("ib_reg_dig",)):
        lines.append(f"xload_{port} {port} {port} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 "
                     "ad=0.58 as=0.58 pd=4.58 ps=4.58")
    return lines


# BIAS POINT
# The bandgap and bias cells are solved once for their operating point, and the
# oscillator runs hold the varactor biases at those levels, because carried
# through a transient the two cells cost more than the core.
BIAS_NODES = ("vvar0", "vvar1", "vvar2", "vmid", "vcal_lo", "vcal_hi", "vref_reg")


def bias_deck(vdd):
    lines = [f"vdd vdd 0 {vdd}"] + _bias_lines(vdd) + [
        "xload_icp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xload_ib_amp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ".control",
        "set num_threads=1",
        "op",
    ]
    lines += [f"echo \"{node} = $&v({node})\"" for node in BIAS_NODES]
    lines.append(".endc")
    return "\n".join(lines)


def bias_levels(log, vdd):
    """The bias nodes' voltages from the log of a bias run, each between ground and VDD."""
    levels = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in BIAS_NODES and words[1] == "=":
            levels[words[0]] = float(words[2])
    missing = [node for node in BIAS_NODES if node not in levels]
    if missing or not all(0 < value < vdd for value in levels.values()):
        raise BlockError(f"bias run gave no usable level for {missing or levels}")
    return levels


# PUMP BIAS
# The PFD runs and the settling runs hold the pump's and the vdig regulator's
# bias at the cells' operating point in the same deck. The held runs give
# the same charges within 0.01 fC at 0.56 of the time.
HELD_VOLTAGES = ("vmid", "vcal_lo", "vcal_hi", "vref_reg")
HELD_CURRENTS = ("icp", "ib_amp", "ib_reg_dig")


def pump_bias_lines(vdd, regulated, levels=None):
    """The bandgap and bias cells with an ammeter in each current output, or sources at LEVELS."""
    if levels is not None:
        lines = [f"vheld_{node} {node} 0 {levels[node]:.9g}" for node in HELD_VOLTAGES]
        currents = HELD_CURRENTS if regulated else HELD_CURRENTS[:2]
        return lines + [f"iheld_{node} 0 {node} {levels[node]:.9g}" for node in currents]
    lines = []
    for line in _bias_lines(vdd, regulated=regulated):
        if line.startswith("xbias "):
            line = " ".join(f"{word}_cell" if word in HELD_CURRENTS else word for word in line.split())
        lines.append(line)
    return lines + [f"vsense_{node} {node}_cell {node} 0" for node in HELD_CURRENTS]


# The levels are read from the operating point that the deck's own transient
# starts from, where its .ic holds vtune (and in the PFD decks the filter's
# zero node) at the level the run starts at. A bare op holds the PFD deck's
# vtune only through its 10 Mohm hold, and at ss and -40 C the solve of the
# upper band-edge point then failed its gmin and source stepping and fell
# back on a transient operating point with vref_reg 228 mV low.
def operating_point_control():
    lines = [".control", "set num_threads=1", "tran 1p 1p"]
    for node in HELD_VOLTAGES:
        lines += [f"let held_{node} = v({node})[0]", f"echo \"held {node} = $&held_{node}\""]
    for node in HELD_CURRENTS:
        lines += [f"let held_{node} = i(vsense_{node})[0]", f"echo \"held {node} = $&held_{node}\""]
    return lines + [".endc"]


def held_levels(log, vdd):
    """The pump's bias voltages (between ground and VDD) and currents from the log of an operating-point run."""
    levels = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "held" and words[2] == "=":
            levels[words[1]] = float(words[3])
    missing = [node for node in HELD_VOLTAGES + HELD_CURRENTS if node not in levels]
    if missing:
        raise BlockError(f"the operating point gave no level for {missing}")
    if not all(0 < levels[node] < vdd for node in HELD_VOLTAGES):
        raise BlockError(f"bias voltages out of range: {levels}")
    if not all(1e-6 < levels[node] < 1e-3 for node in HELD_CURRENTS):
        raise BlockError(f"bias currents out of range: {levels}")
    return levels


# The pump loads vmid, vcal_lo and vcal_hi and the vdig regulator loads
# vref_reg only at gates, so the deck's operating point must leave them where
# the bias cells alone put them. The solve starts from those levels (a
# nodeset): from no guess, the bias cell with the pump attached can land on a
# second, false solution (vmid near 2.9 V and no pump current, pump note), and
# at ss and -40 C on one with vref_reg at 1.00 V, where vdig is too low for
# the PFD to fire on the first edge.
GATE_ONLY = ("vmid", "vcal_lo", "vcal_hi", "vref_reg")
GATE_TOLERANCE = 0.02   # volts; the gates draw no current, so a real solution differs by microvolts


def solve_pump_bias(folder, name, netlist, vdd, solved=None):
    """The pump's bias levels at the operating point of NETLIST, built with the cells.

    The bias cells are first solved alone, and their levels start the deck's
    solve and must come back from it. SOLVED, a dict, keeps the levels of every
    netlist solved before, so that decks whose operating points are alike share
    one run.
    """
    solved = {} if solved is None else solved
    if ("bias", vdd) not in solved:
        path = os.path.join(folder, f"{name}_bias")
        os.makedirs(path, exist_ok=True)
        solved[("bias", vdd)] = bias_levels(spice.run(f"{name}_bias", bias_deck(vdd), folder=path), vdd)
    alone = solved[("bias", vdd)]
    start = ".nodeset " + " ".join(f"v({node})={alone[node]:.9g}" for node in GATE_ONLY)
    body = "\n".join(netlist + [start] + operating_point_control())
    if body not in solved:
        path = os.path.join(folder, f"{name}_op")
        os.makedirs(path, exist_ok=True)
        levels = held_levels(spice.run(f"{name}_op", body, folder=path), vdd)
        moved = {node: levels[node] - alone[node] for node in GATE_ONLY
                 if abs(levels[node] - alone[node]) > GATE_TOLERANCE}
        if moved:
            raise BlockError(f"false operating point: {moved} V from the bias cells' own levels")
        solved[body] = levels
    return solved[body]


# OSCILLATOR
def _oscillator_lines(band, vdd, bias, code=TAIL_CODE):
    lines = [
        f".include {os.path.join(spice.ROOT, 'netlist', 'coil.spice')}",
        "vsupply supply 0 1.5",
        "rsupply supply vosc 0.5",
        "cdecouple vosc 0 1n",
        "xcore tank_p tank_n vosc vtune band2 band1 band0 code5 code4 code3 code2 code1 code0 vvar2 vvar1 vvar0 0 vco_core",
        "xcoil tank_p tank_n vosc coil",
        f"cload_p tank_p 0 {TANK_LOAD}",
        f"cload_n tank_n 0 {TANK_LOAD}",
        f"cfilter vtune 0 {FILTER_SHARE}",
    ]
    lines += [f"v{node} {node} 0 {bias[node]:.6f}" for node in ("vvar0", "vvar1", "vvar2")]
    lines += _bits("band", band, 3, vdd) + _bits("code", code, 6, vdd)
    return lines


def sweep_deck(band, vdd, bias):
    """One transient stepping vtune through SWEEP; each level settles and is then read."""
    dwell = OSC_SETTLE + OSC_WINDOW
    points = [f"0 {SWEEP[0]}"]
    for index in range(1, len(SWEEP)):
        change = OSC_START + OSC_WINDOW + (index - 1) * dwell
        points += [f"{change:.5g} {SWEEP[index - 1]}", f"{change + 1e-9:.5g} {SWEEP[index]}"]
    stop = OSC_START + OSC_WINDOW + (len(SWEEP) - 1) * dwell
    lines = _oscillator_lines(band, vdd, bias) + [
        f"vtune_source tune_drive 0 pwl({' '.join(points)})",
        "rtune tune_drive vtune 1k",
        ".ic v(tank_p)=1.55 v(tank_n)=1.45",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"tran {OSC_STEP} {stop} 0 {OSC_STEP}",
        "let tank = v(tank_p) - v(tank_n)",
        "wrdata waves tank v(vtune)",
        ".endc",
    ]
    return "\n".join(lines)


def sweep_curve(time, values):
    """[vtune, f_hz] of every level of a sweep run, read over the end of its dwell."""
    dwell = OSC_SETTLE + OSC_WINDOW
    curve = []
    for index in range(len(SWEEP)):
        end = OSC_START + OSC_WINDOW + index * dwell
        inside = (time >= end - OSC_WINDOW) & (time <= end)
        if np.count_nonzero(inside) < 50:
            raise BlockError(f"too few points at sweep level {index}")
        frequency = measure.frequency(time, values[:, 0], 0.0, end - OSC_WINDOW, end)
        curve.append([float(np.mean(values[inside, 1])), float(frequency)])
    return curve


def vtune_capacitance_deck(band, vtune, vdd, bias):
    """vtune held through 1 Mohm; a charge is pushed in, then pulled out."""
    first = OSC_START + OSC_WINDOW
    second = first + INJECT_WIDTH + EDGE + OSC_SETTLE + OSC_WINDOW
    stop = second + INJECT_WIDTH + EDGE + OSC_SETTLE + OSC_WINDOW
    points = ["0 0"]
    for start, sign in ((first, 1), (second, -1)):
        level = sign * INJECT_AMPS
        points += [f"{start:.5g} 0", f"{start + EDGE:.5g} {level}",
                   f"{start + INJECT_WIDTH:.5g} {level}", f"{start + INJECT_WIDTH + EDGE:.5g} 0"]
    lines = _oscillator_lines(band, vdd, bias) + [
        f"vtune_source tune_drive 0 {vtune}",
        "rtune tune_drive vtune 1meg",
        f"iinject 0 vtune pwl({' '.join(points)})",
        f".ic v(tank_p)=1.55 v(tank_n)=1.45 v(vtune)={vtune}",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"tran {OSC_STEP} {stop} 0 {OSC_STEP}",
        "let tank = v(tank_p) - v(tank_n)",
        "wrdata waves tank v(vtune)",
        ".endc",
    ]
    return "\n".join(lines), (first, second, stop)


def vtune_capacitance(time, values, marks):
    """The core's share: injected charge over the mean of both steps, less the bench capacitor."""
    first, second, stop = marks

    def mean(start, end):
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 50:
            raise BlockError("too few points in a vtune window")
        return float(np.mean(values[inside, 1]))

    before, middle, after = (mean(t - OSC_WINDOW, t) for t in (first, second, stop))
    steps = [middle - before, middle - after]
    if min(steps) <= 0:
        raise BlockError(f"vtune did not step with the injected charge: {steps}")
    return INJECT_AMPS * INJECT_WIDTH / float(np.mean(steps)) - FILTER_SHARE


# The loop sees the core's load on vtune near crossover, where part of it
# arrives through the varactor gate biases, which a charge step read a few
# nanoseconds later misses. vtune is driven through CAP_DRIVE, so the tank's
# 2 GHz current stays in the bench capacitor and out of the read current.
CAP_AMPLITUDE = 20e-3
CAP_DRIVE = 10e3
CAP_PERIODS = 3             # the first lets the core settle, the last two are read
CAP_MOVE = 0.02             # largest change between the two read periods


# The core's load on vtune is read at the tail code that amplitude
# calibration leaves. On the top level's oscillator side (bandgap, bias,
# both regulators, detector, comparators, div2, C2C and output buffer) a run
# took 11 to 15 times as long and read 0.07 pF less at the lower band-edge
# lock points at tt and ss, which pushed the model and loop benches past
# their time-outs in CI, so the core runs on its bench supply (pending row
# vtune-load-top-level).
def vtune_admittance_deck(band, code, vtune, vdd, bias):
    """The core at BAND and CODE, with vtune driven with a sine at CAP_FREQUENCY through CAP_DRIVE and the
    current into vtune written out."""
    period = 1 / CAP_FREQUENCY
    stop = OSC_START + CAP_PERIODS * period
    lines = _oscillator_lines(band, vdd, bias, code) + [
        f"vtune_source tune_drive 0 sin({vtune:.6f} {CAP_AMPLITUDE} {CAP_FREQUENCY:.6g} {OSC_START:.6g})",
        f"rtune tune_drive vtune {CAP_DRIVE}",
        f".ic v(tank_p)=1.55 v(tank_n)=1.45 v(vtune)={vtune:.6f}",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"tran {OSC_STEP} {stop:.6g} 0 {OSC_STEP}",
        "let tank = v(tank_p) - v(tank_n)",
        "let into = -i(vtune_source)",
        "wrdata waves tank v(vtune) into",
        ".endc",
    ]
    return "\n".join(lines), (OSC_START, period, CAP_PERIODS)


def period_admittance(time, voltage, current, start, period):
    """Current over voltage over one PERIOD from START, each fitted with a sine of that period and an offset."""
    grid = np.linspace(start, start + period, 4001)[:-1]
    if time[0] > grid[0] or time[-1] < grid[-1] or np.count_nonzero((time >= start) & (time <= start + period)) < 200:
        raise BlockError(f"too few points in the period from {start * 1e9:.1f} ns")
    phase = 2 * np.pi * (grid - start) / period
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(grid)])
    fits = [np.linalg.lstsq(basis, np.interp(grid, time, wave), rcond=None)[0] for wave in (voltage, current)]
    voltage_phasor, current_phasor = (complex(fit[0], fit[1]) for fit in fits)
    if abs(voltage_phasor) < 1e-4:
        raise BlockError("vtune does not follow the drive")
    return current_phasor / voltage_phasor


def vtune_capacitance_at_crossover(time, values, marks):
    """The core's share of the capacitance on vtune from the last two periods, less the bench capacitor."""
    start, period, periods = marks
    omega = 2 * np.pi / period
    readings = [period_admittance(time, values[:, 1], values[:, 2], start + index * period, period).imag / omega
                for index in (periods - 2, periods - 1)]
    if min(readings) <= FILTER_SHARE:
        raise BlockError(f"no capacitance on vtune beyond the bench's own: {readings}")
    if abs(readings[1] - readings[0]) > CAP_MOVE * readings[1]:
        raise BlockError(f"the capacitance on vtune still moves: {readings}")
    return readings[1] - FILTER_SHARE


def lock_point(curves, frequency=2e9, vmid=VMID):
    """The band whose tuning voltage at FREQUENCY lies nearest vmid, and that voltage."""
    best = None
    for band, points in curves.items():
        array = np.asarray(points)
        if not array[0, 1] <= frequency <= array[-1, 1]:
            continue
        vtune = float(np.interp(frequency, array[:, 1], array[:, 0]))
        if best is None or abs(vtune - vmid) < abs(best[1] - vmid):
            best = (band, vtune)
    if best is None:
        raise BlockError(f"no band reaches {frequency / 1e9:.3f} GHz inside the sweep")
    return best


# FILTER
def filter_deck():
    return "\n".join([
        "vtest vtune 0 dc 0.85 ac 1",
        "xfilter vtune 0 filter",
        ".control",
        "set num_threads=1",
        "ac dec 10 1k 1g",
        "let admittance = -i(vtest)",
        "let conductance = real(admittance)",
        "let susceptance = imag(admittance)",
        "wrdata waves conductance susceptance",
        ".endc",
    ])


def fit_filter(frequency, admittance):
    """R1, C1 and C2 of a series R1-C1 branch beside C2, fitted to the complex admittance."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    total = admittance[0].imag / omega[0]
    high = admittance[-1]
    r1 = 1 / high.real
    c2 = high.imag / omega[-1]
    start = np.log([r1, max(total - c2, 1e-15), max(c2, 1e-15)])

    def residual(logs):
        r, c1, c_2 = np.exp(logs)
        model_y = 1j * omega * c_2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)
        error = (model_y - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    fit = optimize.least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    r, c1, c_2 = np.exp(fit.x)
    if np.max(np.abs(residual(fit.x))) > 0.02:
        raise BlockError("the filter is not an R1-C1 branch beside C2 within 2 %")
    return float(r), float(c1), float(c_2)


# PUMP
def _idle_pump_lines(trim, vdd):
    """The pump at TRIM with its bias cells and both switches off."""
    return [f"vdd vdd 0 {vdd}"] + _bias_lines(vdd) + _bits("trim", trim, 5, vdd) + [
        "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
        "vhold1 hold1 0 0", "vhold0 hold0 0 0",
        "xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 hold1 hold0 vmid vcal_lo vcal_hi icp ib_amp vtune vdd 0 cp",
    ]


def pump_deck(trim, vdd):
    """The pump at TRIM swept over the window: up alone, down alone, then idle."""
    lines = _idle_pump_lines(trim, vdd) + [
        "vtune vtune 0 0.85",
        ".control",
        "set num_threads=1",
        f"alter vup dc={vdd}",
        "alter vupb dc=0",
        "dc vtune 0.4 1.3 0.15",
        "let up_current = i(vtune)",
        "alter vup dc=0",
        f"alter vupb dc={vdd}",
        f"alter vdn dc={vdd}",
        "alter vdnb dc=0",
        "dc vtune 0.4 1.3 0.15",
        "let down_current = -i(vtune)",
        "alter vdn dc=0",
        f"alter vdnb dc={vdd}",
        "dc vtune 0.4 1.3 0.15",
        "let idle_current = i(vtune)",
        "wrdata waves dc1.up_current dc2.down_current idle_current",
        ".endc",
    ]
    return "\n".join(lines)


def pump_capacitance_deck(trim, vdd, vtunes):
    """The idle pump at TRIM, its output admittance read by .ac at each of VTUNES."""
    lines = _idle_pump_lines(trim, vdd) + [
        f"vtune vtune 0 dc {vtunes[0]:.6f} ac 1",
        ".control",
        "set num_threads=1",
    ] + capacitance_lines("vtune", vtunes) + [".endc"]
    return "\n".join(lines)


def capacitance_lines(source, vtunes):
    """Control lines that print pump_cap_K, the capacitance that SOURCE drives at each of VTUNES."""
    lines = []
    for index, vtune in enumerate(vtunes):
        lines += [
            f"alter {source} dc={vtune:.6f}",
            f"ac lin 1 {CAP_FREQUENCY:.6g} {CAP_FREQUENCY:.6g}",
            # current into the load: out of the source's positive terminal
            f"let pump_cap_{index} = imag(-i({source})) / (2 * pi * {CAP_FREQUENCY:.6g})",
            f"print pump_cap_{index}",
        ]
    return lines


def pump_capacitances(log, count):
    """The capacitances that pump_capacitance_deck printed, in its order; a missing or odd one raises."""
    found = {}
    for match in re.finditer(r"^\s*pump_cap_(\d+)\s*=\s*(\S+)\s*$", log, re.M):
        try:
            found[int(match.group(1))] = float(match.group(2))
        except ValueError as error:
            raise BlockError(f"unreadable pump capacitance: {match.group(0).strip()}") from error
    if sorted(found) != list(range(count)):
        raise BlockError(f"pump capacitance read at {sorted(found)}, expected {count} points")
    values = [found[index] for index in range(count)]
    if not all(0 < value < 5e-12 for value in values):
        raise BlockError(f"pump capacitance {values} is not plausible")
    return values


def pump_figures(vtune, up, down, idle, vlock):
    """Mean current and mismatch at the lock voltage, and the worst leakage over the window."""
    up_at, down_at = float(np.interp(vlock, vtune, up)), float(np.interp(vlock, vtune, down))
    if up_at <= 0 or down_at <= 0:
        raise BlockError("the pump does not source and sink at the lock voltage")
    mean = 0.5 * (up_at + down_at)
    window_mismatch = float(np.max(np.abs((np.asarray(up) - np.asarray(down)) / (0.5 * (np.asarray(up) + np.asarray(down))))))
    leakage = float(np.interp(vlock, vtune, idle))
    return mean, (up_at - down_at) / mean, leakage, window_mismatch


# PHASE DETECTOR
def _edge_pwl(skews, vdd, extra=0.0):
    """A 100 MHz clock, one rising edge a period at 2 ns plus the period's skew."""
    points = ["0 0"]
    period = 10e-9
    for index, skew in enumerate(skews + [0]):
        rise = 2e-9 + index * period + skew + extra
        fall = rise + period / 2
        points += [f"{rise:.6g} 0", f"{rise + EDGE:.6g} {vdd}", f"{fall:.6g} {vdd}", f"{fall + EDGE:.6g} 0"]
    return " ".join(points)


def pfd_deck(trim, vlock, vdd, c_var, levels, skews=None):
    """refbuf, PFD and pump into the filter at the lock voltage, with the skew changing each cycle (SKEWS, one a cycle).

    The PFD's inputs and outputs carry the top level's wire loads, vdig comes
    from its regulator, and vtune carries the filter, the oscillator's C_VAR
    and the route, as in the settling run, so that the charge is read against
    the phase error as that run reads it. LEVELS holds the pump's bias (None
    for the bias cells); the deck is (netlist lines, control lines).
    """
    skews = PFD_SKEWS if skews is None else skews
    stop = 2e-9 + len(skews) * 10e-9
    supply, level = phase_path_supply(vdd)
    pfd_node, pfd_level = pfd_supply(vdd)
    rails = phase_supply_lines(vdd)
    lines = [f"vdd vdd 0 {vdd}"] + pump_bias_lines(vdd, bool(rails), levels) + rails
    lines += _bits("trim", trim, 5, vdd)
    lines += [
        f"vref ref_source 0 pwl({_edge_pwl([0] * len(skews), level)})",
        f"vfb fb_source 0 pwl({_edge_pwl(skews, level)})",
        "rref ref_source ref_in 50",
        "rfb fb_source fb_in 50",
        f"xrefbuf ref_in ref {supply} 0 refbuf",
        f"xfbbuf fb_in fb {supply} 0 refbuf",
        f"cw_ref ref 0 {WIRE_REF:.6g}",
        f"cw_fb fb 0 {WIRE_FB:.6g}",
        # held in reset through the operating point, as the logic holds it
        f"ven pfd_en 0 pwl(0 0 {PFD_ENABLE:.6g} 0 {PFD_ENABLE + EDGE:.6g} {pfd_level})",
        "vhold1 hold1 0 0", "vhold0 hold0 0 0",
        f"xpfd ref fb pfd_en up upb dn dnb {pfd_node} 0 pfd",
    ] + pfd_output_loads() + [
        "xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 hold1 hold0 vmid vcal_lo vcal_hi icp ib_amp pump_out vdd 0 cp",
        "vmeasure pump_out vtune 0",
        "xfilter vtune 0 filter",
        f"cvar vtune 0 {c_var:.6g}",
        f"cw_vtune vtune 0 {WIRE_VTUNE:.6g}",
        # 10 Mohm holds the lock voltage over the run without taking a share of any pulse
        f"vtune_source tune_source 0 {vlock}",
        "rhold tune_source vtune 10meg",
        f".ic v(vtune)={vlock} v(xfilter.zero)={vlock}",
        ".option method=trap",
    ]
    return lines, [
        ".control",
        "set num_threads=1",
        # only what is read is kept; the solution does not change
        "save v(ref_in) v(ref) v(fb) v(up) v(dn) i(vmeasure)",
        f"tran 1p {stop} 0 {PFD_STEP}",
        "let into_vtune = i(vmeasure)",
        "wrdata waves v(ref_in) v(ref) v(fb) v(up) v(dn) into_vtune",
        ".endc",
    ]


def _input_errors(time, values, half, cycles, run):
    """The reference edges and the phase errors at the PFD's inputs over the first CYCLES of RUN."""
    ref = measure.crossings(time, values[:, 1], half, "rise")
    fb = measure.crossings(time, values[:, 2], half, "rise")
    if ref.size < cycles:
        raise BlockError(f"reference edges missing in the {run}")
    try:
        errors = measure.phase_errors(ref[:cycles], fb, 10e-9)
    except measure.MeasurementError as error:
        raise BlockError(f"no feedback edges in the {run}: {error}") from error
    if errors.size < cycles or np.isnan(errors).any():
        raise BlockError(f"feedback edges missing in the {run}")
    return ref, errors


def _cycle_charge(time, values, edge):
    """The charge into vtune from 3 ns before a reference edge to 7 ns after it."""
    inside = (time >= edge - 3e-9) & (time <= edge + 7e-9)
    return float(np.trapezoid(values[inside, 5], time[inside]))


def pfd_figures(time, values, vdd, clock_level=None, *, icp):
    """Reset delay, gain, the charge table against the phase error at the PFD's inputs, and the buffer's delay.

    VDD is the PFD's supply, and CLOCK_LEVEL the reference buffers' when it differs. ICP sets how far the
    aligned charge may still move over its last cycles.
    """
    half = vdd / 2
    clock_half = (clock_level or vdd) / 2
    ref_in = measure.crossings(time, values[:, 0], clock_half, "rise")
    cycles = len(PFD_SKEWS)
    if ref_in.size < cycles:
        raise BlockError("reference edges missing in the PFD run")
    ref, errors = _input_errors(time, values, clock_half, cycles, "PFD run")
    widths = {}
    for name, column in (("up", 3), ("dn", 4)):
        rises = measure.crossings(time, values[:, column], half, "rise")
        falls = measure.crossings(time, values[:, column], half, "fall")
        width = []
        for edge in ref[:cycles]:
            rise = rises[(rises > edge - 2e-9) & (rises < edge + 2e-9)]
            if rise.size != 1:
                raise BlockError(f"{name}: not one pulse at the reference edge at {edge * 1e9:.2f} ns")
            fall = falls[falls > rise[0]]
            width.append(fall[0] - rise[0])
        widths[name] = np.array(width)
    charges = np.array([_cycle_charge(time, values, edge) for edge in ref[:cycles]])
    skews = np.array(PFD_SKEWS)
    settled = pump.settled_cycles(skews, PFD_LEAD)
    zero = settled & (skews == 0)
    lead, lag = settled & (skews > 0), settled & (skews < 0)
    difference = widths["up"] - widths["dn"]
    gain = (np.mean(difference[lead]) - np.mean(difference[lag])) / (np.mean(errors[lead]) - np.mean(errors[lag]))

    # CHARGE TABLE
    # The charges are read against the phase error measured at the PFD's
    # inputs, and put back onto the applied skews' grid, so that the zero
    # column is the charge of aligned edges as the settling run sees them.
    grid = np.unique(skews[settled])
    measured = np.array([np.mean(errors[settled & (skews == skew)]) for skew in grid])
    charge = np.array([np.mean(charges[settled & (skews == skew)]) for skew in grid])
    if np.any(np.diff(measured) <= 0):
        raise BlockError(f"the phase errors at the PFD do not follow the applied skews: {measured}")
    table = np.interp(grid, measured, charge)
    below, above = grid < measured[0], grid > measured[-1]
    table[below] = charge[0] + (grid[below] - measured[0]) * (charge[1] - charge[0]) / (measured[1] - measured[0])
    table[above] = charge[-1] + (grid[above] - measured[-1]) * (charge[-1] - charge[-2]) / (measured[-1] - measured[-2])
    near = np.abs(grid) <= np.min(np.abs(grid[grid != 0]))

    # FIRST PULSE
    # The pump has been idle since the operating point, so the first pulse
    # after enable carries tens of fC more than an aligned one. The whole-loop
    # runs enable the PFD the same way.
    if skews[0] != 0:
        raise BlockError("the PFD run does not open with aligned edges")

    # SETTLED ALIGNED CHARGE
    last = np.mean(charges[PFD_LEAD:PFD_ALIGNED])
    before = np.mean(charges[PFD_LEAD - PFD_READ:PFD_LEAD])
    if not abs(last - before) <= PFD_MOVE * icp:
        raise BlockError(f"the aligned charge still moves by {(last - before) * 1e15:.2f} fC over its last cycles")
    return {
        "enable_charge": float(charges[0] - np.mean(charges[zero])),
        "reset_delay": float(np.mean(0.5 * (widths["up"][zero] + widths["dn"][zero]))),
        "pfd_gain": float(gain),
        "offset_charge": float(np.interp(0.0, grid, table)),
        "charge_gain": float(np.polyfit(grid[near], table[near], 1)[0]),
        "reference_delay": float(np.mean(ref[:cycles] - ref_in[:cycles])),
        "input_skew": float(np.mean(measured - grid)),
        "skews": grid.tolist(),
        "charges": table.tolist(),
    }


# DIVIDER
def divider_deck(vdd):
    half = TANK_AMPLITUDE / 2
    supply, level = phase_path_supply(vdd)
    return "\n".join([
        f"vdd {supply} 0 {level}",
        f"ibias_div2 {supply} ib_div2 20u",
        f"ibias_c2c {supply} ib_c2c 20u",
        f"vtank_p source_p 0 sin(1.5 {half} 2e9)",
        f"vtank_n source_n 0 sin(1.5 {-half} 2e9)",
        "rtank_p source_p tank_p 100",
        "rtank_n source_n tank_n 100",
        f"xdiv2 tank_p tank_n ib_div2 d2_p d2_n {supply} 0 div2",
        f"xc2c d2_p d2_n ib_c2c clk1g {supply} 0 c2c",
        f"xdiv10 clk1g fb phase4 phase3 phase2 phase1 phase0 {supply} 0 div10",
        "cfb fb 0 20f",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"tran 10p {DIVIDER_RUN} 0 10p",
        "let tank = v(tank_p) - v(tank_n)",
        "let d2 = v(d2_p) - v(d2_n)",
        "wrdata waves tank d2 v(clk1g) v(fb)",
        ".endc",
    ])


def divider_delay(time, values, supply, settle=30e-9):
    """Delay from the tank's falling crossing through div2 and c2c to each fb rise."""
    tank = measure.crossings(time, values[:, 0], 0.0, "fall")
    d2 = measure.crossings(time, values[:, 1], 0.0, "fall")
    clock = measure.crossings(time, values[:, 2], supply / 2, "rise")
    feedback = measure.crossings(time, values[:, 3], supply / 2, "rise")
    feedback = feedback[feedback > settle]
    if feedback.size == 0:
        raise BlockError("no fb edge after the divider settled")
    delays = []
    for edge in feedback:
        cause = edge
        for stage in (clock, d2, tank):
            earlier = stage[stage < cause]
            if earlier.size == 0:
                raise BlockError("an fb edge has no cause in an earlier stage")
            cause = earlier[-1]
        delays.append(edge - cause)
    return float(np.mean(delays))


# LOOP GAIN
# The pump's inner nodes carry charge over several cycles, so the charge
# table, which holds each skew for two cycles in an alternating sequence,
# reads the charge per phase difference up to 8 % under the steady value.
# The loop gain is read from its own run, each skew held for GAIN_HOLD
# cycles and read over the last GAIN_READ. At ff the read rose 1.5 to 3 %
# from the fourth cycle to the eighth and moved under 0.1 % after it.
# One run at vmid gives both: it opens with the charge table's cycles and
# holds the skews after them. At the band-edge rows the steady gain is the
# one read at vmid, scaled by the ratio of the rows' table slopes.
GAIN_HOLD = 10
GAIN_READ = 3
GAIN_SKEWS = PFD_SKEWS + [skew for skew in (10e-12, -10e-12, 30e-12, -30e-12) for _ in range(GAIN_HOLD)]
SLOPE_SPAN = 30e-12


def steady_gain(time, values, icp, clock_level, skews=None):
    """Charge per phase difference over ICP: least squares over the last cycles of each held skew.

    The columns are those of the PFD run, whose skews (one a cycle) are SKEWS;
    the phase error is read at the PFD's inputs with the reference buffers'
    supply CLOCK_LEVEL.
    """
    skews = GAIN_SKEWS if skews is None else skews
    cycles = len(skews)
    ref, errors = _input_errors(time, values, clock_level / 2, cycles, "loop gain run")
    back = GAIN_HOLD - GAIN_READ
    read = [index for index in range(back, cycles) if skews[index] != 0
            and all(skews[index - earlier] == skews[index] for earlier in range(back + 1))]
    if len({skews[index] for index in read}) < 2 or min(skews[index] for index in read) >= 0:
        raise BlockError("the loop gain run holds no skews of both signs")
    charges = [_cycle_charge(time, values, ref[index]) for index in read]
    gain = float(np.polyfit(errors[read], charges, 1)[0]) / icp
    if not 0 < gain < 3:
        raise BlockError(f"the loop gain run reads a charge gain of {gain:.3g}")
    return gain


def table_slopes(skews, table, span=SLOPE_SPAN):
    """Each row's least-squares slope of charge against skew within SPAN, the aligned column left out."""
    skews, table = np.asarray(skews, dtype=float), np.asarray(table, dtype=float)
    used = (skews != 0) & (np.abs(skews) <= span * (1 + 1e-9))
    if table.ndim != 2 or table.shape[1] != skews.size or not (np.any(skews[used] < 0) and np.any(skews[used] > 0)):
        raise BlockError(f"the charge table has no skews of both signs within {span * 1e12:.0f} ps")
    slopes = np.array([np.polyfit(skews[used], row[used], 1)[0] for row in table])
    if not np.all(slopes > 0):
        raise BlockError(f"a row of the charge table does not rise with the skew: {slopes}")
    return slopes


def carried_gains(steady, skews, table, row):
    """The steady gain read at ROW of the charge table, carried to every row by the ratio of their slopes."""
    slopes = table_slopes(skews, table)
    if not (isinstance(row, int) and 0 <= row < slopes.size):
        raise BlockError(f"no charge table row {row!r} for the steady gain")
    return (steady * slopes / slopes[row]).tolist()


# FIT
def measure_parameters(folder, corner, workers=2, lock_only=False):
    """Runs the block benches at CORNER in FOLDER and returns the fitted model parameters.

    LOCK_ONLY reads the pump, the PFD and the capacitances on vtune at the
    model's own lock point alone, for a model that runs only there: one PFD
    run, which gives both the charge table and the steady gain, and no runs
    at the band-edge lock points.
    """
    vdd = spice.corner()["vdd"]
    os.makedirs(folder, exist_ok=True)

    def job(name, body):
        return (name, body, os.path.join(folder, name))

    # BIAS, OSCILLATOR, FILTER AND DIVIDER
    name, body, path = job("bias", bias_deck(vdd))
    os.makedirs(path, exist_ok=True)
    bias = bias_levels(spice.run(name, body, folder=path), vdd)
    jobs = [job(f"band{band}", sweep_deck(band, vdd, bias)) for band in BANDS]
    jobs += [job("filter", filter_deck()), job("divider", divider_deck(vdd))]
    results = _run_all(jobs, workers)
    curves = {band: sweep_curve(*results[index]) for index, band in enumerate(BANDS)}
    for band, points in curves.items():
        if np.any(np.diff(np.asarray(points)[:, 1]) <= 0):
            raise BlockError(f"band {band}: frequency does not rise with vtune: {points}")
    band, vlock = lock_point(curves, vmid=bias["vmid"])
    frequency, table = results[len(BANDS)]
    r1, c1, c2 = fit_filter(frequency, table[:, 0] + 1j * table[:, 1])
    delay = divider_delay(*results[len(BANDS) + 1], phase_path_supply(vdd)[1])

    # GAIN TRIM
    # The trim is the logic's at the bench's own lock point. Band search can
    # leave the loop at either band-edge lock point, where the logic may pick a
    # neighbouring code, so the pump is also run at those codes.
    draft = model.Parameters(corner=corner, icp=800e-6, trim=model.TRIM_NOMINAL, pfd_gain=1.0, mismatch=0.0,
                             leakage=0.0, reset_delay=0.0, r1=r1, c1=c1, c2=c2, c_var=0.0, kvco=1e8,
                             vlock=vlock, band=band, curves=curves, divider_delay=delay, vmid=bias["vmid"],
                             vcal_lo=bias["vcal_lo"], vcal_hi=bias["vcal_hi"])
    vlock = model.lock_voltage(draft, band)
    kvco = model.vco_gain(draft, band, vlock)
    secant = model.secant_gain(draft, band, bias["vcal_lo"], bias["vcal_hi"])
    trim = model.calibrated_trim(draft, band, bias["vcal_lo"], bias["vcal_hi"])
    edges = model.edge_lock_points(draft)
    trims = [trim] if lock_only else \
        [trim] + sorted({model.calibrated_lock_point(draft, point["vtune"]).trim for point in edges} - {trim})

    # TAIL CODE
    # The code that amplitude calibration leaves at the lock band, as the loop
    # bench finds it; the core's load on vtune is read there.
    tail_code, _ = operating.tail_code(vdd, band, bias, os.path.join(folder, "tail_code"),
                                       lambda jobs: _run_all(jobs, workers))

    # PUMP, PHASE DETECTOR AND VTUNE CAPACITANCE
    # The PFD and pump run at both band-edge lock points and at vmid, because
    # the pump's charge and its offset move with vtune. They load vtune with
    # the oscillator's share, so that share is measured first.
    # The core's and the idle pump's capacitance on vtune are read at vlock
    # and at both band-edge lock points, because the varactors' grows towards
    # low vtune and the pump's towards high.
    if lock_only:
        points, cap_vtunes = [vlock], [vlock]
    else:
        points = sorted([point["vtune"] for point in edges] + [bias["vmid"]])
        cap_vtunes = sorted({point["vtune"] for point in edges} | {vlock})
    capacitance_jobs, capacitance_marks = [], []
    for index, vtune in enumerate(cap_vtunes):
        body, marks = vtune_admittance_deck(band, tail_code, vtune, vdd, bias)
        capacitance_jobs.append(job(f"vtune_cap{index}", body))
        capacitance_marks.append(marks)
    runs = _run_all(capacitance_jobs + [job(f"pump{code}", pump_deck(code, vdd)) for code in trims], workers)
    capacitance_runs, pump_runs = runs[:len(cap_vtunes)], runs[len(cap_vtunes):]
    trim_currents = {}
    for code, (sweep_v, currents) in zip(trims, pump_runs):
        figures = pump_figures(sweep_v, currents[:, 0], currents[:, 1], currents[:, 2], vlock)
        trim_currents[code] = figures[0]
        if code == trim:
            icp, mismatch, leakage, window_mismatch = figures
    core_caps = [vtune_capacitance_at_crossover(*run, marks)
                 for run, marks in zip(capacitance_runs, capacitance_marks)]
    if not all(0 < value < 20e-12 for value in core_caps):
        raise BlockError(f"vtune capacitance {core_caps} F is not plausible")
    c_var = core_caps[cap_vtunes.index(vlock)]
    name, body, path = job("pump_cap", pump_capacitance_deck(trim, vdd, cap_vtunes))
    os.makedirs(path, exist_ok=True)
    pump_caps = pump_capacitances(spice.run(name, body, folder=path), len(cap_vtunes))
    # The run at vmid goes first, because it is the longest.
    held = 0 if lock_only else points.index(bias["vmid"])
    order = [held] + [index for index in range(len(points)) if index != held]
    decks, solved = [], {("bias", vdd): bias}
    for index in order:
        levels = solve_pump_bias(folder, f"pfd{index}", pfd_deck(trim, points[index], vdd, c_var, None)[0], vdd, solved)
        skews = GAIN_SKEWS if index == held else PFD_SKEWS
        decks.append(job(f"pfd{index}", deck_text(pfd_deck(trim, points[index], vdd, c_var, levels, skews))))
    runs = dict(zip(order, _run_all(decks, workers)))
    pfds = [pfd_figures(*runs[index], pfd_supply(vdd)[1], phase_path_supply(vdd)[1], icp=icp)
            for index in range(len(points))]
    if any(pfd["skews"] != pfds[0]["skews"] for pfd in pfds):
        raise BlockError("the PFD runs read different skews")
    steady = steady_gain(*runs[held], icp, phase_path_supply(vdd)[1])
    charge_gains = carried_gains(steady, pfds[0]["skews"], [pfd["charges"] for pfd in pfds], held)

    def at_vlock(name):
        return float(np.interp(vlock, points, [pfd[name] for pfd in pfds]))

    parameters = model.Parameters(
        corner=corner, icp=icp, trim=trim, pfd_gain=at_vlock("pfd_gain"), mismatch=mismatch, leakage=leakage,
        reset_delay=at_vlock("reset_delay"), r1=r1, c1=c1, c2=c2, c_var=c_var, kvco=kvco, vlock=vlock, band=band,
        curves=curves, divider_delay=delay, vmid=bias["vmid"], reference_delay=at_vlock("reference_delay"),
        kvco_secant=secant, window_mismatch=window_mismatch, charge_vtunes=points, charge_skews=pfds[0]["skews"],
        charge_table=[[charge / icp for charge in pfd["charges"]] for pfd in pfds], vcal_lo=bias["vcal_lo"],
        vcal_hi=bias["vcal_hi"], trim_currents=trim_currents, charge_gains=charge_gains,
        enable_charges=[pfd["enable_charge"] / icp for pfd in pfds], c_pump=pump_caps[cap_vtunes.index(vlock)],
        cap_vtunes=cap_vtunes, core_caps=core_caps, pump_caps=pump_caps, tail_code=tail_code)
    parameters.charge_gain = model.pump_gain(parameters, vlock)
    parameters.offset_charge = model.static_offset_charge(parameters, vlock)
    return parameters
