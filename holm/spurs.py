import concurrent.futures
import math
import os
import time as clock

import numpy as np

from . import measure, noise, spice

RIPPLE = 20e-3              # peak of the sine on vdd
SPUR_FREQUENCIES = (1e6, 20e6)
PATHS = ("vosc", "vdd", "delay", "vref", "pump")

# PUSHING RUN
PUSH_STEP = 10e-12
PUSH_SETTLE = 300e-9          # the core's start from its kick; 50 ns read its settling drift as 2.5 MHz/V of vdd pushing
PUSH_DWELL = 20e-9
PUSH_WINDOW = 10e-9
PUSH_RAMP = 0.5e-9

# DELAY RUN
DELAY_STEP = 5e-12
# 100 mV steps keep the solver's sub-picosecond edge noise well under the
# effect being measured; the delays are close to linear over that range.
DELAY_SUPPLY_STEP = 0.1
DELAY_SETTLE = 20e-9
DELAY_DWELL = 20e-9
DELAY_WINDOW = 10e-9        # one reference edge
TANK_AMPLITUDE = 0.3        # per side, 0.6 V differential peak
VDIG = 1.5

# LOCK RUN
LOCK_STEP = 5e-12
LOCK_CYCLES = 7
LOCK_SKIP = 2               # cycles left for the pump and PFD to settle
EDGE = 100e-12


class SpurError(RuntimeError):
    pass


# SPURS FROM MODULATION
def spur_dbc(beta):
    """Sideband of a narrowband phase modulation of peak BETA (rad)."""
    beta = abs(float(beta))
    if not math.isfinite(beta) or beta <= 0:
        raise SpurError(f"the modulation index must be finite and positive, got {beta!r}")
    return 20 * math.log10(beta / 2)


def fm_beta(deviation, modulation):
    """Peak phase of a frequency modulation of peak DEVIATION (Hz) at MODULATION (Hz)."""
    if not modulation > 0:
        raise SpurError("the modulation frequency must be positive")
    return abs(deviation) / modulation


def delay_beta(delay, carrier):
    """Peak output phase of a peak delay modulation on the edges of a CARRIER."""
    return 2 * math.pi * carrier * abs(delay)


def sum_dbc(levels):
    """Sum of the paths' magnitudes, in dBc."""
    levels = [float(level) for level in levels]
    if not levels or not all(math.isfinite(level) for level in levels):
        raise SpurError("every path needs a finite level")
    return 20 * math.log10(sum(10 ** (level / 20) for level in levels))


def fundamental(time, value, period, cycles):
    """Peak amplitude of VALUE's component at 1/PERIOD over the last CYCLES
    whole periods, and the drift (per second) taken out before it.

    The drift is the chord between the ends of the span, which a periodic
    ripple does not move; a fitted line would take part of the ripple with it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 8:
        raise SpurError("time and value must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SpurError("the waveform holds a non-finite point")
    stop = time[-1]
    start = stop - cycles * period
    if start < time[0]:
        raise SpurError(f"the waveform is shorter than {cycles} periods")
    uniform = np.linspace(start, stop, cycles * 400, endpoint=False)
    sampled = np.interp(uniform, time, value)
    slope = (np.interp(stop, time, value) - sampled[0]) / (stop - start)
    ripple = sampled - slope * (uniform - start)
    angle = 2 * math.pi * (uniform - start) / period
    component = 2 * np.mean(ripple * np.exp(-1j * angle))
    return float(abs(component)), float(slope)


# SUPPLY PUSHING OF THE OSCILLATOR
def pushing_deck(p, folder, code, vdd):
    """vdd moves first, then vosc, then the three varactor biases together
    (through sources in series with the bias outputs). vdd goes first so that
    its window is free of the amplitude's slow recovery from the vosc step."""
    step_vdd = PUSH_SETTLE
    step_vosc = PUSH_SETTLE + PUSH_DWELL
    step_vvar = PUSH_SETTLE + 2 * PUSH_DWELL
    stop = PUSH_SETTLE + 3 * PUSH_DWELL
    vosc = noise.NOMINAL_VOSC
    vosc_points = f"0 {vosc} {step_vosc:.6e} {vosc} {step_vosc + PUSH_RAMP:.6e} {vosc + RIPPLE}"
    vdd_points = f"0 {vdd} {step_vdd:.6e} {vdd} {step_vdd + PUSH_RAMP:.6e} {vdd + RIPPLE}"
    vvar_points = f"0 0 {step_vvar:.6e} 0 {step_vvar + PUSH_RAMP:.6e} {RIPPLE}"
    lines = [f"vsupply vdd 0 pwl({vdd_points})"] + noise.bias_lines()
    lines += [f"vosc_source vosc_drive 0 pwl({vosc_points})", "vload vosc_drive vosc 0"]
    lines += [f"vvar_step{index} vvar{index}_core vvar{index} pwl({vvar_points})" for index in range(3)]
    lines += noise.core_lines(p, code, vdd, f"vtune vtune 0 {p.vlock:.6f}",
                              vvar=("vvar2_core", "vvar1_core", "vvar0_core"))
    lines += [
        f".ic v(tank_p)={vosc + 0.02} v(tank_n)={vosc - 0.02}",
        ".option method=trap klu",
        ".control",
        "set num_threads=1",
        f"tran {PUSH_STEP} {stop:.6e} 0 {PUSH_STEP}",
        f"wrdata {os.path.join(folder, 'pushing.txt')} v(tank_p) v(tank_n) i(vload)",
        ".endc",
    ]
    return "\n".join(lines)


def step_changes(time, difference, ends):
    """Frequency over the PUSH_WINDOW before each end, and its change from each window to the next."""
    frequency = [measure.frequency(time, difference, 0.0, end - PUSH_WINDOW, end) for end in ends]
    return frequency[0], list(np.diff(frequency))


_PUSHING = {}


def oscillator_pushing(p, folder, code, vdd, timings):
    """Frequency per volt of vosc and of vdd (Hz/V), and the oscillator's load current.

    The noise and spur figures of one model run share the run, which depends
    only on the parameters, the tail code and the supply.
    """
    key = (repr(p), code, vdd)
    if key not in _PUSHING:
        _PUSHING[key] = _measure_pushing(p, folder, code, vdd, timings)
    return dict(_PUSHING[key])


def _measure_pushing(p, folder, code, vdd, timings):
    noise.run_timed("spur_pushing", pushing_deck(p, folder, code, vdd), folder, timings)
    time, values = spice.read_table(os.path.join(folder, "pushing.txt"))
    difference = values[:, 0] - values[:, 1]
    ends = [PUSH_SETTLE + index * PUSH_DWELL for index in (0, 1, 2, 3)]
    frequency, (vdd_change, vosc_change, vvar_change) = step_changes(time, difference, ends)
    inside = (time >= ends[0] - PUSH_WINDOW) & (time <= ends[0])
    return {
        "vdd_hz_per_v": vdd_change / RIPPLE,
        "vosc_hz_per_v": vosc_change / RIPPLE,
        "vvar_hz_per_v": vvar_change / RIPPLE,
        "frequency": frequency,
        "load": float(np.mean(values[inside, 2])),
    }


# PHASE PATH DELAY
PHASE_PATH = ("refbuf", "pfd", "div2", "c2c", "div10")
WIRE_NETS = ("ref", "fb", "d2_p", "d2_n", "clk1g", "up", "upb", "dn", "dnb")


def top_level_lines(path=None):
    """The top level's statements, continuation lines joined, comments dropped."""
    path = path or os.path.join(spice.ROOT, "netlist", "pll.spice")
    statements = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and statements:
                statements[-1] += " " + line[1:].strip()
            else:
                statements.append(line)
    return statements


def phase_path(statements):
    """The phase path's instances, bleed resistors and wire loads as the top
    level has them, and the rail that the dividers run from."""
    chosen, rail = [], None
    cells = {}
    for statement in statements:
        words = statement.split()
        name = words[0].lower()
        if name.startswith("x") and words[-1] in PHASE_PATH:
            cells[words[-1]] = words
            chosen.append(statement)
        elif name.startswith("xbleed"):
            chosen.append(statement)
        elif name.startswith("cw_") and words[1] in WIRE_NETS:
            chosen.append(statement)
    missing = [cell for cell in PHASE_PATH if cell not in cells]
    if missing:
        raise SpurError(f"the top level has no {', '.join(missing)}")
    # supply ports are the two before the cell name: rail, vss
    rails = {cell: words[-3] for cell, words in cells.items()}
    rail = rails["div10"]
    if any(rails[cell] != rail for cell in ("refbuf", "div2", "c2c")):
        raise SpurError(f"the reference buffer and dividers do not share one rail: {rails}")
    if "pfd_en" not in cells["pfd"]:
        raise SpurError("the PFD has no pfd_en port")
    lines = [" ".join("0" if word == "vss" else word for word in statement.split()) for statement in chosen]
    lines.append(f"vpfd_en pfd_en {rails['pfd']} 0")
    return lines, rail, rails["pfd"]


def delay_deck(p, folder, vdd, statements=None):
    """The top level's reference buffer, dividers and PFD, with the bias on
    vdd. The tank and the reference are ideal and locked to each other, so
    every change of fb less ref is a change of the feedback delay less the
    reference delay.

    The dividers' rail comes from a bench source here, so that vdd and the
    rail move one at a time (vdd first); the regulator's transfer to the rail
    is applied later at the load current measured here."""
    path, rail, pfd_rail = phase_path(statements or top_level_lines())
    carrier = p.n * p.fref
    period = 1 / p.fref
    step_vdd = DELAY_SETTLE
    step_rail = DELAY_SETTLE + DELAY_DWELL
    stop = DELAY_SETTLE + 2 * DELAY_DWELL
    vdd_points = f"0 {vdd} {step_vdd:.6e} {vdd} {step_vdd + PUSH_RAMP:.6e} {vdd + DELAY_SUPPLY_STEP}"
    lines = [f"vsupply vdd 0 pwl({vdd_points})"]
    lines += noise.bias_lines(loads=[port for port in noise.BIAS_OUTPUTS if port not in ("ib_div2", "ib_c2c")])
    lines.append(f"xload_ib_reg ib_reg ib_reg 0 0 {noise.DIODE_LOAD}")
    if rail != "vdd":
        rail_points = f"0 {VDIG} {step_rail:.6e} {VDIG} {step_rail + PUSH_RAMP:.6e} {VDIG + DELAY_SUPPLY_STEP}"
        lines += [f"vrail_source rail_drive 0 pwl({rail_points})", f"vload rail_drive {rail} 0"]
        swing = VDIG
    else:
        swing = vdd
    lines += path
    lines += [
        f"vtank_p tank_p 0 sin({noise.NOMINAL_VOSC} {TANK_AMPLITUDE} {carrier:.6g} 0 0 0)",
        f"vtank_n tank_n 0 sin({noise.NOMINAL_VOSC} {TANK_AMPLITUDE} {carrier:.6g} 0 0 180)",
        f"vref ref_source 0 pulse(0 {swing} {period / 4:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})",
        "rref ref_source ref_in 50",
        ".option method=trap klu",
        ".control",
        "set num_threads=1",
        f"tran {DELAY_STEP} {stop:.6e} 0 {DELAY_STEP}",
        f"wrdata {os.path.join(folder, 'delay.txt')} v(up) v(dn) {'i(vload)' if rail != 'vdd' else 'v(vdd)'}",
        ".endc",
    ]
    return "\n".join(lines), rail, VDIG if pfd_rail != "vdd" else vdd


def path_delay(p, folder, vdd, timings):
    """fb less ref delay per volt of the dividers' rail and of vdd (s/V), and the rail's load current.

    The delays are read where the pump sees them, as dn's rise less up's, so
    the PFD's own input stages count. When the dividers run from vdd itself
    the whole sensitivity is read as vdd's."""
    body, rail, pfd_swing = delay_deck(p, folder, vdd)
    noise.run_timed("spur_delay", body, folder, timings)
    time, values = spice.read_table(os.path.join(folder, "delay.txt"))
    threshold = pfd_swing / 2
    reference = measure.crossings(time, values[:, 0], threshold, "rise")
    feedback = measure.crossings(time, values[:, 1], threshold, "rise")
    ends = [DELAY_SETTLE + index * DELAY_DWELL for index in (0, 1, 2)]
    delays = []
    period = 1 / p.fref
    for end in ends:
        chosen = reference[(reference >= end - DELAY_WINDOW) & (reference < end)]
        if chosen.size < 1:
            raise measure.MeasurementError("no reference edge in a delay window")
        errors = measure.phase_errors(chosen, feedback, period)
        if np.count_nonzero(np.isfinite(errors)) < chosen.size:
            raise measure.MeasurementError("a reference edge has no fb edge beside it")
        delays.append(float(np.mean(errors)))
    inside = (time >= ends[0] - DELAY_WINDOW) & (time <= ends[0])
    on_vdd = rail == "vdd"
    return {
        "vdd_s_per_v": (delays[1] - delays[0]) / DELAY_SUPPLY_STEP,
        "vdig_s_per_v": 0.0 if on_vdd else (delays[2] - delays[1]) / DELAY_SUPPLY_STEP,
        "load": float(np.mean(values[inside, 2])) if not on_vdd else 0.0,
        "vdig": VDIG,
        "rail": rail,
    }


# REGULATOR TRANSFER
def regulator_deck(vdd, vosc_load, vdig_load, vdig):
    """vdd to vosc and to vdig at the loads they serve, from the regulators'
    own supply and, in a second sweep, from the bandgap and bias (through
    vref_reg)."""
    lines = ["vsupply vdd 0 dc {0} ac 1".format(vdd), "vbias_supply vdd_bias 0 dc {0} ac 0".format(vdd)]
    lines += noise.bias_lines(vdd_node="vdd_bias", loads=[port for port in noise.BIAS_OUTPUTS
                                                           if port != "ib_reg_dig"])
    lines += [
        "xregulator vref_reg ib_reg vosc vdd 0 regulator",
        "xregulator_dig vref_reg ib_reg_dig vdig vdd 0 regulator",
        f"rload vosc 0 {noise.NOMINAL_VOSC / vosc_load:.6g}",
        f"rload_dig vdig 0 {vdig / vdig_load:.6g}",
        ".option method=trap",
        ".control",
        "set num_threads=1",
    ]
    for name in ("supply", "bias"):
        if name == "bias":
            lines += ["alter @vsupply[acmag] = 0", "alter @vbias_supply[acmag] = 1"]
        lines += [
            "ac dec 20 10e3 100e6",
            f"meas ac vosc_{name}_low find vm(vosc) at=10e3",
        ]
        for frequency in SPUR_FREQUENCIES:
            tag = f"{frequency / 1e6:g}mhz"
            lines += [f"meas ac vosc_{name}_{tag} find vm(vosc) at={frequency:.6g}",
                      f"meas ac vdig_{name}_{tag} find vm(vdig) at={frequency:.6g}"]
        lines.append(f"meas ac vdig_{name}_low find vm(vdig) at=10e3")
    lines.append(".endc")
    return "\n".join(lines)


def regulator_transfer(vdd, vosc_load, vdig_load, vdig, folder, timings):
    log = noise.run_timed("spur_regulator", regulator_deck(vdd, vosc_load, vdig_load, vdig), folder, timings)
    names = [f"{rail}_{source}_{tag}" for rail in ("vosc", "vdig") for source in ("supply", "bias")
             for tag in ["low"] + [f"{frequency / 1e6:g}mhz" for frequency in SPUR_FREQUENCIES]]
    return noise.values_printed(log, names)


# PUMP CHARGE AGAINST ITS SUPPLY
# The model's PFD deck with aligned edges and the pump on a supply of its
# own, which steps up by RIPPLE once the aligned charge has settled. The
# ripple is slow against the reference, so the settled change of the net
# charge a cycle stands for the ripple's crest at 1 and at 20 MHz.
SUPPLY_BEFORE = 28          # aligned cycles before the step, as the model's PFD runs (PFD_ALIGNED)
SUPPLY_AFTER = 30           # the bias loops settle again over about 150 ns at ss
SUPPLY_READ = 4
SUPPLY_MOVE = 0.15e-12      # the PFD runs' movement limit, in seconds of icp
CYCLE_LEAD = 3e-9           # a cycle's charge is read from this long before its reference edge


def pump_supply_netlist(lines, vdd):
    """The PFD deck's netlist LINES with the pump moved onto its own supply, which steps by RIPPLE."""
    pumps = [index for index, line in enumerate(lines) if line.startswith("xcp ")]
    if len(pumps) != 1 or not lines[pumps[0]].endswith(" vdd 0 cp"):
        raise SpurError("the PFD deck holds no single pump on vdd")
    lines = list(lines)
    lines[pumps[0]] = lines[pumps[0]][:-len(" vdd 0 cp")] + " vdd_pump 0 cp"
    step = 2e-9 + (SUPPLY_BEFORE + 1) * 10e-9 - CYCLE_LEAD
    return lines + [f"vsupply_pump vdd_pump 0 pwl(0 {vdd} {step:.6e} {vdd} {step + PUSH_RAMP:.6e} {vdd + RIPPLE})"]


def supply_charge_change(charges, icp):
    """Settled net charge a cycle after the step less before it, from one charge a cycle.

    Each side is the mean of its last SUPPLY_READ cycles, and must have moved
    by at most SUPPLY_MOVE of icp from the SUPPLY_READ cycles before them."""
    from . import pump
    charges = np.asarray(charges, dtype=float)
    if charges.shape != (SUPPLY_BEFORE + SUPPLY_AFTER,):
        raise SpurError(f"{SUPPLY_BEFORE + SUPPLY_AFTER} cycle charges are needed, got {charges.shape}")
    sides = []
    for name, side in (("before", charges[:SUPPLY_BEFORE]), ("after", charges[SUPPLY_BEFORE:])):
        try:
            movement = pump.settle_movement(side, SUPPLY_READ)
        except pump.PumpError as error:
            raise SpurError(f"pump charge {name} the supply step: {error}") from error
        if not abs(movement) <= SUPPLY_MOVE * icp:
            raise SpurError(f"the pump's charge {name} the supply step still moves by {movement * 1e15:.3f} fC")
        sides.append(float(np.mean(side[-SUPPLY_READ:])))
    return sides[1] - sides[0]


def pump_supply_charge(p, folder, vdd, timings):
    """Change of the net charge into vtune a cycle for RIPPLE on the pump's supply (C), aligned edges."""
    from . import blocks, pump
    # the first cycle, whose window would open before the run, is the enable's and is not read
    skews = [0.0] * (1 + SUPPLY_BEFORE + SUPPLY_AFTER)
    path = noise.run_folder(folder, "spur_pump")
    netlist = pump_supply_netlist(blocks.pfd_deck(p.trim, p.vlock, vdd, p.c_var, None, skews)[0], vdd)
    levels = blocks.solve_pump_bias(path, "spur_pump", netlist, vdd)
    lines, control = blocks.pfd_deck(p.trim, p.vlock, vdd, p.c_var, levels, skews)
    noise.run_timed("spur_pump", "\n".join(pump_supply_netlist(lines, vdd) + control), folder, timings)
    time, values = spice.read_table(os.path.join(path, "waves"))
    edges = 2e-9 + 10e-9 * np.arange(1, len(skews))
    charges = pump.cycle_charges(time, values[:, 5], edges - CYCLE_LEAD, 1 / p.fref)
    return supply_charge_change(charges, p.icp)


# REFERENCE SPUR
def lock_deck(p, folder, vdd):
    """The PFD and pump at vmid into the filter cell and the varactor's
    capacitance, ref and fb from one source through two reference buffers,
    each block on the rail that the top level gives it."""
    _, rail, pfd_rail = phase_path(top_level_lines())
    period = 1 / p.fref
    swing = VDIG if rail != "vdd" else vdd
    lines = [f"vsupply vdd 0 {vdd}"]
    if rail != "vdd":
        lines.append(f"vrail {rail} 0 {VDIG}")
    lines += noise.bias_lines(loads=[port for port in noise.BIAS_OUTPUTS if port not in ("icp", "ib_amp")])
    lines += [
        f"vclock clock_source 0 pulse(0 {swing} {period / 4:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})",
        "rref clock_source ref_in 50",
        "rfb clock_source fb_in 50",
        f"xbuffer_ref ref_in ref {rail} 0 refbuf",
        f"xbuffer_fb fb_in fb {rail} 0 refbuf",
        "cw_ref ref 0 20f", "cw_fb fb 0 30f",
        f"xpfd ref fb {pfd_rail} up upb dn dnb {pfd_rail} 0 pfd",
        "cw_up up 0 10f", "cw_upb upb 0 10f", "cw_dn dn 0 10f", "cw_dnb dnb 0 10f",
        "vhold1 hold1 0 0", "vhold0 hold0 0 0",
    ]
    for index in range(5):
        lines.append(f"vtrim{index} trim{index} 0 {vdd * ((p.trim >> index) & 1)}")
    lines += [
        "xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 hold1 hold0 vmid vcal_lo vcal_hi icp ib_amp vtune vdd 0 cp",
        "xfilter vtune 0 filter",
        f"cvar vtune 0 {p.c_var:.6g}",
        "cw_vtune vtune 0 60f",
        f".ic v(vtune)={p.vmid}",
        ".option method=trap klu",
        ".control",
        "set num_threads=1",
        f"tran {LOCK_STEP} {LOCK_CYCLES * period:.6e} 0 {LOCK_STEP}",
        f"wrdata {os.path.join(folder, 'lock.txt')} v(vtune)",
        ".endc",
    ]
    return "\n".join(lines)


def reference_spur(p, folder, vdd, timings):
    """Ripple and net charge with ref and fb aligned at the buffers' inputs.

    A loop in lock would move fb until the net charge is zero. The ripple is
    read as it stands, so it includes the part that the net charge makes."""
    noise.run_timed("spur_reference", lock_deck(p, folder, vdd), folder, timings)
    time, values = spice.read_table(os.path.join(folder, "lock.txt"))
    period = 1 / p.fref
    ripple, slope = fundamental(time, values[:, 0], period, LOCK_CYCLES - LOCK_SKIP)
    charge = slope * period * (p.c1 + p.c_total())
    return {
        "reference_spur_dbc": spur_dbc(fm_beta(p.kvco * ripple, p.fref)),
        "vtune_ripple_uv": 1e6 * ripple,
        "net_charge_fc": 1e15 * charge,
    }


# FIGURES
def spur_levels(p, pushing, delay, transfer, pump):
    """Each path's spur (dBc) at each ripple frequency, with the loop applied."""
    carrier = p.n * p.fref
    levels = {}
    for frequency in SPUR_FREQUENCIES:
        tag = f"{frequency / 1e6:g}mhz"
        highpass = abs(noise.oscillator_transfer(p, frequency))
        lowpass = abs(noise.reference_transfer(p, frequency)) / p.n
        vosc_supply = transfer[f"vosc_supply_{tag}"] * RIPPLE
        vosc_bias = transfer[f"vosc_bias_{tag}"] * RIPPLE
        vdig = (transfer[f"vdig_supply_{tag}"] + transfer[f"vdig_bias_{tag}"]) * RIPPLE
        delay_peak = abs(delay["vdig_s_per_v"] * vdig) + abs(delay["vdd_s_per_v"] * RIPPLE)
        pump_offset = RIPPLE * pump["charge_per_v"] / (p.icp * p.charge_gain)
        paths = {
            "vosc": fm_beta(pushing["vosc_hz_per_v"] * vosc_supply, frequency) * highpass,
            "vdd": fm_beta(pushing["vdd_hz_per_v"] * RIPPLE, frequency) * highpass,
            "delay": delay_beta(delay_peak, carrier) * lowpass,
            "vref": fm_beta(pushing["vosc_hz_per_v"] * vosc_bias, frequency) * highpass,
            "pump": delay_beta(pump_offset, carrier) * lowpass,
        }
        for name, beta in paths.items():
            levels[f"spur_{tag}_{name}_dbc"] = spur_dbc(max(beta, 1e-12))
        levels[f"supply_spur_{tag}_dbc"] = sum_dbc([levels[f"spur_{tag}_{name}_dbc"] for name in PATHS])
    return levels


def figures(p, folder, corner):
    """Supply spurs at 1 and 20 MHz by path and the untrimmed reference spur at the corner."""
    os.makedirs(folder, exist_ok=True)
    vdd = spice.corner()["vdd"]
    code = noise.tail_code(p)
    timings = {}
    started = clock.time()
    cpu_start = noise._children_cpu()
    # two ngspice runs at a time: the delay and pump runs in turn beside the rest
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        delay_job = pool.submit(path_delay, p, folder, vdd, timings)
        pushing = oscillator_pushing(p, folder, code, vdd, timings)
        pump_job = pool.submit(pump_supply_charge, p, folder, vdd, timings)
        reference = reference_spur(p, folder, vdd, timings)
        delay = delay_job.result()
        pump = {"charge_per_v": pump_job.result() / RIPPLE}
    transfer = regulator_transfer(vdd, pushing["load"], delay["load"], delay["vdig"], folder, timings)

    results = spur_levels(p, pushing, delay, transfer, pump)
    results.update(reference)
    results["vosc_pushing_mhz_v"] = pushing["vosc_hz_per_v"] / 1e6
    results["vdd_pushing_mhz_v"] = pushing["vdd_hz_per_v"] / 1e6
    results["vvar_pushing_mhz_v"] = pushing["vvar_hz_per_v"] / 1e6
    results["delay_vdig_ps_v"] = 1e12 * delay["vdig_s_per_v"]
    results["delay_vdd_ps_v"] = 1e12 * delay["vdd_s_per_v"]
    for frequency in SPUR_FREQUENCIES:
        tag = f"{frequency / 1e6:g}mhz"
        results[f"vosc_rejection_{tag}_db"] = -20 * math.log10(transfer[f"vosc_supply_{tag}"])
        results[f"vdig_rejection_{tag}_db"] = -20 * math.log10(transfer[f"vdig_supply_{tag}"])
    results["pump_supply_charge_fc"] = 1e15 * RIPPLE * pump["charge_per_v"]
    results["pump_supply_offset_ps"] = 1e12 * RIPPLE * pump["charge_per_v"] / (p.icp * p.charge_gain)
    results["spur_cpu_min"] = (noise._children_cpu() - cpu_start) / 60
    results["spur_wall_min"] = (clock.time() - started) / 60
    for name, timing in timings.items():
        results[f"{name}_wall_min"] = timing["wall_s"] / 60
    return results
