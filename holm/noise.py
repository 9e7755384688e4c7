import concurrent.futures
import json
import math
import os
import re
import time as clock

import numpy as np

from . import measure, model, spice

BAND = (10e3, 40e6)
REFERENCE_FLOOR_DBC = -150.0

# IMPULSE SENSITIVITY RUN
# Each kick is a 10 ps triangle of KICK_CHARGE into tank_p and out of tank_n,
# about 1 % of the tank's charge swing, so the phase response stays linear.
# Kicks are KICK_SPACING cycles apart and walk through one cycle in KICKS steps.
KICKS = 20
KICK_CHARGE = 20e-15
KICK_WIDTH = 10e-12
KICK_SPACING = 9
KICK_START = 60e-9          # the regulator and the amplitude have settled
ISF_STEP = 6.25e-12         # 80 steps a cycle
FIT_BEFORE = 4              # rising crossings fitted before a kick
FIT_SKIP = 5                # crossings left for the amplitude to recover
FIT_AFTER = 4

BIAS_POINTS = 16            # .noise bias points through one cycle
FLICKER_BAND = (100e3, 1e6)
WHITE_HALF_BAND = 10e6      # integrated around the carrier for the white density

NOMINAL_VOSC = 1.50
TANK_LOAD = 90e-15          # div2, outbuf and peakdet inputs with wiring, per side
TARGET_AMPLITUDE = 0.6
DEFAULT_CODE = 32
SOURCE_OHMS = 50
DIODE_LOAD = "sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
BIAS_OUTPUTS = ("icp", "ib_amp", "ib_div2", "ib_c2c", "ib_out", "ib_det", "ib_comp", "iwin", "iptat",
                "ib_reg_dig")
SOURCES = ("oscillator", "oscillator_flicker", "regulator", "bias", "pump", "r1", "reference")


class NoiseError(RuntimeError):
    pass


# SPECTRA AND JITTER
def integrated_jitter(frequency, dbc_per_hz, carrier, band=BAND):
    """RMS jitter (s) of a single-sideband phase noise L(f) integrated over BAND."""
    level = np.asarray(dbc_per_hz, dtype=float)
    if not np.all(np.isfinite(level)):
        raise NoiseError("the spectrum holds a non-finite point")
    return jitter_from_psd(frequency, 2 * 10 ** (level / 10), carrier, band)


def jitter_from_psd(frequency, phase_psd, carrier, band=BAND):
    """RMS jitter (s) of a one-sided phase PSD (rad^2/Hz) integrated over BAND."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(phase_psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise NoiseError("frequency and spectrum must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))) or np.any(psd < 0):
        raise NoiseError("the spectrum holds a non-finite or negative point")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("frequency must be positive and rise")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"the spectrum does not cover {band[0]:.3g} to {band[1]:.3g} Hz")
    # Trapezoids in log frequency on a fine grid, with the spectrum
    # interpolated in log-log, so sparse log-spaced points integrate well.
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 4001)
    floor = 1e-300
    power = 10 ** np.interp(np.log10(grid), np.log10(frequency), np.log10(np.maximum(psd, floor)))
    power[power <= 2 * floor] = 0.0
    area = np.trapezoid(power * grid, np.log(grid))
    return math.sqrt(area) / (2 * math.pi * carrier)


def dbc(phase_psd):
    """L(f) in dBc/Hz from a one-sided phase PSD in rad^2/Hz, floored at -300."""
    return 10 * np.log10(np.maximum(np.asarray(phase_psd, dtype=float), 2e-30) / 2)


def reference_psd(frequency, floor_dbc=REFERENCE_FLOOR_DBC):
    return np.full(np.shape(frequency), 2 * 10 ** (floor_dbc / 10))


def grid(points_per_decade=20, band=BAND):
    decades = math.log10(band[1] / band[0])
    return np.logspace(math.log10(band[0]), math.log10(band[1]), int(round(decades * points_per_decade)) + 1)


# LOOP SHAPING
def reference_transfer(p, frequency):
    """Output phase per reference-side phase: N G / (1 + G)."""
    gain = model.open_loop(p, frequency)
    return p.n * gain / (1 + gain)


def oscillator_transfer(p, frequency):
    """Output phase per open-loop oscillator phase: 1 / (1 + G)."""
    return 1 / (1 + model.open_loop(p, frequency))


def vtune_phase_psd(p, frequency, voltage_psd):
    """Open-loop oscillator phase PSD from a voltage PSD on vtune (V^2/Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    return p.kvco ** 2 * np.asarray(voltage_psd, dtype=float) / frequency ** 2


# IMPULSE SENSITIVITY
def impulse_sensitivity(time, signal, kicks, charge):
    """Phase of each kick in the cycle (rad from the rising zero crossing) and
    the phase advance per unit charge (rad/C) that it caused.

    Lines fitted to the rising crossings before and after each kick are compared
    at the kick, so a slow drift of the frequency cancels to first order.
    """
    if not charge or not math.isfinite(charge):
        raise measure.MeasurementError("the kick charge must be finite and non-zero")
    edges = measure.crossings(time, signal, 0.0, "rise")
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 4:
        raise measure.MeasurementError("need four or more kicks")
    phases, sensitivity = [], []
    for kick in kicks:
        after_kick = int(np.searchsorted(edges, kick))
        before = np.arange(after_kick - FIT_BEFORE, after_kick)
        after = np.arange(after_kick + FIT_SKIP, after_kick + FIT_SKIP + FIT_AFTER)
        if before[0] < 0 or after[-1] >= edges.size:
            raise measure.MeasurementError(f"too few crossings around the kick at {kick:.4g} s")
        slope_before, start_before = np.polyfit(before, edges[before], 1)
        slope_after, start_after = np.polyfit(after, edges[after], 1)
        period = 0.5 * (slope_before + slope_after)
        index = after_kick - 1 + (kick - (start_before + slope_before * (after_kick - 1))) / slope_before
        shift = (start_after + slope_after * index) - (start_before + slope_before * index)
        phases.append(2 * math.pi * ((index - (after_kick - 1)) % 1.0))
        sensitivity.append(-2 * math.pi * shift / period / charge)
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(sensitivity)[order]


def periodic_interpolation(phases, values, at):
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    wrapped = np.concatenate([phases - 2 * math.pi, phases, phases + 2 * math.pi])
    return np.interp(np.asarray(at, dtype=float) % (2 * math.pi), wrapped, np.tile(values, 3))


def oscillator_psd(frequency, sensitivity, white, flicker):
    """Open-loop phase PSD (rad^2/Hz) from the sensitivity (rad/C) and the tank
    noise currents at the same bias points through the cycle.

    WHITE is each point's white density (A^2/Hz). FLICKER is each point's
    flicker coefficient F (A^2, density F/f); the flicker of the whole point is
    taken as one process whose size follows the cycle, so only the sensitivity's
    average weighted by it upconverts.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if not (sensitivity.shape == white.shape == flicker.shape) or sensitivity.size < 4:
        raise NoiseError("sensitivity and noise must be given at the same four or more points")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("a noise density is negative")
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    white_term = np.mean(sensitivity ** 2 * white) / omega ** 2
    flicker_term = np.mean(sensitivity * np.sqrt(flicker)) ** 2 / (omega / (2 * math.pi)) / omega ** 2
    return white_term, flicker_term


# DECK PIECES
def _corner_supply():
    return spice.corner()["vdd"]


def _bits(prefix, value, width, vdd, ohms=SOURCE_OHMS):
    lines = []
    for index in range(width):
        level = vdd * ((value >> index) & 1)
        lines += [f"v{prefix}{index} {prefix}{index}_drive 0 {level}",
                  f"r{prefix}{index} {prefix}{index}_drive {prefix}{index} {ohms}"]
    return lines


def bias_lines(vdd_node="vdd", loads=BIAS_OUTPUTS):
    """Bandgap and bias on VDD_NODE at target 4 with ref_fast low; unused outputs end in diodes."""
    lines = [
        f"xbandgap vbg iptat_bg {vdd_node} 0 bandgap",
        "xbias vbg iptat_bg target3 target2 target1 target0 ref_fast icp ib_amp ib_div2 ib_c2c ib_out "
        f"ib_det ib_comp ib_reg iwin iptat vmid vcal_lo vcal_hi vref_reg vvar2 vvar1 vvar0 ib_reg_dig {vdd_node} 0 bias",
        "vtarget3 target3 0 0", f"vtarget2 target2 0 {{vdd}}", "vtarget1 target1 0 0", "vtarget0 target0 0 0",
        "vref_fast ref_fast 0 0",
    ]
    for port in loads:
        lines.append(f"xload_{port} {port} {port} 0 0 {DIODE_LOAD}")
    return lines


def core_lines(p, code, vdd, tune, vvar=("vvar2", "vvar1", "vvar0"), vosc="vosc"):
    """The core with its coil, tank loads, band and code bits; TUNE is vtune's source line."""
    lines = [
        f".include {os.path.join(spice.ROOT, 'netlist', 'coil.spice')}",
        f"xcoil tank_p tank_n {vosc} coil",
        f"cload_p tank_p 0 {TANK_LOAD}",
        f"cload_n tank_n 0 {TANK_LOAD}",
        tune,
        f"xcore tank_p tank_n {vosc} vtune band2 band1 band0 code5 code4 code3 code2 code1 code0 "
        f"{' '.join(vvar)} 0 vco_core",
    ]
    lines += _bits("band", p.band, 3, vdd)
    lines += _bits("code", code, 6, vdd)
    return lines


def tail_code(p):
    """The code that calibration leaves at 0.6 V, or the benches' default without amplitude data."""
    if not p.amplitude_codes:
        return DEFAULT_CODE
    return int(np.argmin(np.abs(np.asarray(p.amplitude_codes) - TARGET_AMPLITUDE)))


def values_printed(log, names):
    """NAME = NUMBER lines of an ngspice log, the last of each; a missing name raises."""
    values = {}
    for match in re.finditer(r"^\s*([a-z_0-9.]+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE | re.IGNORECASE):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    missing = [name for name in names if name not in values]
    if missing:
        raise NoiseError(f"not measured: {', '.join(missing)}")
    return {name: values[name] for name in names}


def run_timed(name, body, folder, timings):
    """Runs one deck in its own subfolder of FOLDER.

    spice.run rewrites .spiceinit in its folder, and a run started while
    another thread rewrites it reads an empty one, which loses ngbehavior=hsa
    and with it the kit's model bins."""
    wall = clock.time()
    log = spice.run(name, body, folder=run_folder(folder, name))
    timings[name] = {"wall_s": clock.time() - wall, "log": log}
    return log


def run_folder(folder, name):
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    return path


# ISF TRANSIENT
def isf_deck(p, folder, code, vdd):
    period = 1 / (p.n * p.fref)
    kicks = [KICK_START + index * KICK_SPACING * period + index * period / KICKS for index in range(KICKS)]
    points = ["0 0"]
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    for kick in kicks:
        points += [f"{kick - KICK_WIDTH / 2:.6e} 0", f"{kick:.6e} {peak:.6g}", f"{kick + KICK_WIDTH / 2:.6e} 0"]
    stop = kicks[-1] + (FIT_SKIP + FIT_AFTER + 2) * period
    lines = [f"vsupply vdd 0 {vdd}"] + bias_lines()
    lines += [
        "xregulator vref_reg ib_reg vosc_reg vdd 0 regulator",
        "vload vosc_reg vosc 0",
    ]
    lines += core_lines(p, code, vdd, f"vtune vtune 0 {p.vlock:.6f}")
    lines += [
        f"ikick tank_n tank_p pwl({' '.join(points)})",
        # A 20 mV kick starts the oscillator without knocking the regulator out.
        f".ic v(tank_p)={1.52} v(vosc)=1.5",
        ".option method=trap klu",
        ".control",
        "set num_threads=1",
        f"tran {ISF_STEP} {stop:.6e} 0 {ISF_STEP}",
        f"wrdata {os.path.join(folder, 'isf.txt')} v(tank_p) v(tank_n) v(vosc) i(vload)",
        ".endc",
    ]
    return "\n".join(lines), kicks


def isf_run(p, folder, code, vdd, timings):
    body, kicks = isf_deck(p, folder, code, vdd)
    run_timed("noise_isf", body, folder, timings)
    time, values = spice.read_table(os.path.join(folder, "isf.txt"))
    difference = values[:, 0] - values[:, 1]
    phases, sensitivity = impulse_sensitivity(time, difference, kicks, KICK_CHARGE)

    # BIAS POINTS
    # One cycle before the first kick, sampled at evenly spaced phases.
    edges = measure.crossings(time, difference, 0.0, "rise")
    first = int(np.searchsorted(edges, kicks[0])) - 2
    if first < 1:
        raise measure.MeasurementError("no whole cycle before the first kick")
    start, stop = edges[first], edges[first + 1]
    at = start + (stop - start) * np.arange(BIAS_POINTS) / BIAS_POINTS
    window = (time >= start - 20 * (stop - start)) & (time <= start)
    return {
        "phases": phases,
        "sensitivity": sensitivity,
        "points": np.arange(BIAS_POINTS) * 2 * math.pi / BIAS_POINTS,
        "tank_p": np.interp(at, time, values[:, 0]),
        "tank_n": np.interp(at, time, values[:, 1]),
        "vosc": float(np.mean(values[window, 2])),
        "load": float(np.mean(values[window, 3])),
        "frequency": 1 / (stop - start),
        "amplitude": 0.5 * float(np.ptp(difference[window])),
    }


# TANK NOISE AT THE BIAS POINTS
def tank_noise_deck(p, code, vdd, cycle):
    """.noise with tank_p and tank_n held at each bias point; the output is the
    differential short-circuit current (i_p - i_n) / 2 as a voltage on one ohm."""
    lines = [f"vsupply vdd 0 {vdd}"] + bias_lines(loads=BIAS_OUTPUTS + ("ib_reg",))
    lines += [f"vosc_source vosc 0 {cycle['vosc']:.6f}"]
    lines += core_lines(p, code, vdd, f"vtune vtune 0 {p.vlock:.6f}")
    lines += [
        f"vforce_p force_p 0 dc {cycle['tank_p'][0]:.6f} ac 1",
        f"vforce_n force_n 0 dc {cycle['tank_n'][0]:.6f}",
        "vsense_p force_p tank_p 0",
        "vsense_n force_n tank_n 0",
        "hsense_p half 0 vsense_p 0.5",
        "hsense_n out half vsense_n -0.5",
        ".option method=trap",
        ".control",
        "set num_threads=1",
    ]
    low, high = FLICKER_BAND
    f0 = p.n * p.fref
    for index, (level_p, level_n) in enumerate(zip(cycle["tank_p"], cycle["tank_n"])):
        lines += [
            f"alter vforce_p dc = {level_p:.6f}",
            f"alter vforce_n dc = {level_n:.6f}",
            f"noise v(out) vforce_p lin 2 {low:.6g} {high:.6g} 1",
            f"echo point {index} flicker",
            "print noise2.all",
            f"noise v(out) vforce_p lin 2 {f0 - WHITE_HALF_BAND:.6g} {f0 + WHITE_HALF_BAND:.6g} 1",
            f"echo point {index} white",
            "print noise2.all",
            "destroy all",
        ]
    lines.append(".endc")
    return "\n".join(lines)


def parse_noise_blocks(log, count):
    """Per point, the flicker coefficient (A^2) and white density (A^2/Hz) of the tank current."""
    blocks = re.split(r"^point (\d+) (flicker|white)\s*$", log, flags=re.MULTILINE)
    found = {}
    # re.split leaves [head, index, kind, text, index, kind, text, ...]; the
    # printed totals follow their echo line.
    for position in range(1, len(blocks) - 2, 3):
        index, kind, text = int(blocks[position]), blocks[position + 1], blocks[position + 2]
        totals = {}
        for match in re.finditer(r"^onoise_total(\S*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
            totals[match.group(1)] = float(match.group(2))
        if "" not in totals:
            raise NoiseError(f"no output noise at bias point {index} ({kind})")
        found[(index, kind)] = totals
    flicker, white = [], []
    low, high = FLICKER_BAND
    for index in range(count):
        if (index, "flicker") not in found or (index, "white") not in found:
            raise NoiseError(f"bias point {index} has no noise figures")
        # Each onoise_total is an rms value integrated over its band.
        parts = found[(index, "flicker")]
        overf = sum(value ** 2 for name, value in parts.items() if name.lower().endswith("1overf"))
        flicker.append(overf / math.log(high / low))
        white.append(found[(index, "white")][""] ** 2 / (2 * WHITE_HALF_BAND))
    return np.asarray(flicker), np.asarray(white)


# REGULATOR NOISE
def regulator_noise_deck(vdd, vosc, load, frequency):
    """Output noise of vosc through the bandgap, bias and regulator at the oscillator's load."""
    lines = [f"vsupply vdd 0 dc {vdd} ac 1"] + bias_lines()
    lines += [
        "xregulator vref_reg ib_reg vosc vdd 0 regulator",
        f"rload vosc 0 {vosc / load:.6g}",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"noise v(vosc) vsupply dec 10 {frequency[0]:.6g} {frequency[-1]:.6g}",
        "setplot noise1",
        "let density = onoise_spectrum",
        "wrdata regulator_noise.txt density",
        ".endc",
    ]
    return "\n".join(lines)


def vvar_noise_deck(p, code, vdd, frequency):
    """Noise of the mean of the three varactor biases, loaded by the core (on
    its own quiet vosc), through the bandgap and bias."""
    lines = [f"vsupply vdd 0 dc {vdd} ac 1"] + bias_lines(loads=BIAS_OUTPUTS + ("ib_reg",))
    lines += [f"vosc_core vosc_quiet 0 {NOMINAL_VOSC}"]
    lines += core_lines(p, code, vdd, f"vtune vtune 0 {p.vlock:.6f}", vosc="vosc_quiet")
    lines += [
        "bmean vvar_mean 0 v=(v(vvar2)+v(vvar1)+v(vvar0))/3",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"noise v(vvar_mean) vsupply dec 10 {frequency[0]:.6g} {frequency[-1]:.6g}",
        "setplot noise1",
        "let density = onoise_spectrum",
        "wrdata vvar_noise.txt density",
        ".endc",
    ]
    return "\n".join(lines)


# PUMP AND R1 NOISE
PUMP_HIGH = 1e9             # where the pump's white floor is read


def pump_noise_deck(p, vdd, frequency, pumping):
    """With PUMPING, both switches are held on and the output is the pump's
    short-circuit current into vtune at vmid, as a voltage on one ohm.
    Otherwise both switches are off (currents parked on the replica) and the
    output is vtune itself, on the filter cell and the varactor's capacitance,
    held at vmid for the operating point only through a large inductor."""
    up, down = (1, 1) if pumping else (0, 0)
    lines = [f"vsupply vdd 0 dc {vdd} ac 1"] + bias_lines(loads=[port for port in BIAS_OUTPUTS
                                                                  if port not in ("icp", "ib_amp")])
    lines += [
        f"vup up 0 {up * vdd}", f"vupb upb 0 {(1 - up) * vdd}",
        f"vdn dn 0 {down * vdd}", f"vdnb dnb 0 {(1 - down) * vdd}",
        "vhold1 hold1 0 0", "vhold0 hold0 0 0",
    ]
    for index in range(5):
        lines.append(f"vtrim{index} trim{index} 0 {vdd * ((p.trim >> index) & 1)}")
    lines.append("xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 hold1 hold0 vmid vcal_lo vcal_hi icp ib_amp "
                 "vtune vdd 0 cp")
    if pumping:
        lines += [f"vhold held 0 {p.vmid}", "vsense held vtune 0", "hsense out 0 vsense 1"]
        output, name = "v(out)", "pump_noise_on"
    else:
        lines += ["xfilter vtune 0 filter", f"cvar vtune 0 {p.c_var:.6g}",
                  f"vhold held 0 {p.vmid}", "lhold held vtune 1e4"]
        output, name = "v(vtune)", "pump_noise_off"
    lines += [
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"noise {output} vsupply dec 10 {frequency[0]:.6g} {PUMP_HIGH if pumping else frequency[-1]:.6g}",
        "setplot noise1",
        "let density = onoise_spectrum",
        f"wrdata {name}.txt density",
        ".endc",
    ]
    return "\n".join(lines)


def pump_average_psd(density, floor, duty):
    """PSD (A^2/Hz) of the pump's noise current averaged over reference cycles.

    The switches pass the current for a fraction DUTY of each cycle. Noise far
    slower than the pulse passes as DUTY times the current, so its PSD scales
    by DUTY^2. The broadband floor is sampled afresh in each pulse and folds
    down, so it scales by DUTY.
    """
    if not 0 < duty < 1:
        raise NoiseError(f"the pump's duty must lie between 0 and 1, got {duty!r}")
    return duty ** 2 * np.asarray(density, dtype=float) + duty * floor


def read_spectrum(path):
    frequency, values = spice.read_table(path)
    if np.any(~np.isfinite(values)) or np.any(values < 0):
        raise NoiseError(f"{path}: a noise density is not finite and positive")
    return frequency, values[:, 0] ** 2


def on_spectrum(frequency, spectrum_frequency, density):
    """DENSITY (read at SPECTRUM_FREQUENCY) on the analysis grid, in log-log."""
    if spectrum_frequency[0] > frequency[0] * (1 + 1e-6) or spectrum_frequency[-1] < frequency[-1] * (1 - 1e-6):
        raise NoiseError("a noise spectrum does not cover the band")
    return 10 ** np.interp(np.log10(frequency), np.log10(spectrum_frequency), np.log10(np.maximum(density, 1e-300)))


# FIGURES
def figures(p, folder, corner, pushing=None):
    """Jitter estimate and phase noise by source at the corner; writes phase_noise.json in FOLDER.

    PUSHING is what holm.spurs.oscillator_pushing returns, if the caller has
    it; otherwise it is measured here.
    """
    from . import spurs

    os.makedirs(folder, exist_ok=True)
    vdd = _corner_supply()
    code = tail_code(p)
    frequency = grid()
    sweep = (frequency[0] / 2, frequency[-1] * 2)
    timings = {}
    started = clock.time()
    cpu_start = _children_cpu()

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        cycle_job = pool.submit(isf_run, p, folder, code, vdd, timings)
        pushing_job = None
        if pushing is None:
            pushing_job = pool.submit(spurs.oscillator_pushing, p, folder, code, vdd, timings)
        on_job = pool.submit(run_timed, "noise_pump_on", pump_noise_deck(p, vdd, sweep, True), folder, timings)
        off_job = pool.submit(run_timed, "noise_pump_off", pump_noise_deck(p, vdd, sweep, False), folder, timings)
        cycle = cycle_job.result()
        on_job.result()
        off_job.result()
        tank_job = pool.submit(run_timed, "noise_tank", tank_noise_deck(p, code, vdd, cycle), folder, timings)
        regulator_job = pool.submit(run_timed, "noise_regulator",
                                    regulator_noise_deck(vdd, cycle["vosc"], cycle["load"], sweep), folder, timings)
        vvar_job = pool.submit(run_timed, "noise_vvar", vvar_noise_deck(p, code, vdd, sweep), folder, timings)
        if pushing_job is not None:
            pushing = pushing_job.result()
        tank_log = tank_job.result()
        regulator_job.result()
        vvar_job.result()

    flicker, white = parse_noise_blocks(tank_log, BIAS_POINTS)
    sensitivity = periodic_interpolation(cycle["phases"], cycle["sensitivity"], cycle["points"])
    white_psd, flicker_psd = oscillator_psd(frequency, sensitivity, white, flicker)

    # VTUNE SOURCES
    duty = p.reset_delay * p.fref
    on_f, on_psd = read_spectrum(os.path.join(folder, "noise_pump_on", "pump_noise_on.txt"))
    off_f, off_psd = read_spectrum(os.path.join(folder, "noise_pump_off", "pump_noise_off.txt"))
    if on_f[-1] < PUMP_HIGH / 2:
        raise NoiseError("the pump's noise does not reach its white floor frequency")
    floor = on_psd[-1]
    pump_current = pump_average_psd(on_spectrum(frequency, on_f, on_psd), floor, duty)
    pump_vtune = pump_current * np.abs(model.filter_impedance(p, frequency)) ** 2
    r1_vtune = on_spectrum(frequency, off_f, off_psd)
    reg_f, reg_psd = read_spectrum(os.path.join(folder, "noise_regulator", "regulator_noise.txt"))
    vosc_psd = on_spectrum(frequency, reg_f, reg_psd)
    vvar_f, vvar_psd = read_spectrum(os.path.join(folder, "noise_vvar", "vvar_noise.txt"))
    vvar_psd = on_spectrum(frequency, vvar_f, vvar_psd)

    oscillator_shape = np.abs(oscillator_transfer(p, frequency)) ** 2
    reference_shape = np.abs(reference_transfer(p, frequency)) ** 2
    psd = {
        "oscillator": white_psd * oscillator_shape,
        "oscillator_flicker": flicker_psd * oscillator_shape,
        "regulator": pushing["vosc_hz_per_v"] ** 2 * vosc_psd / frequency ** 2 * oscillator_shape,
        "bias": pushing["vvar_hz_per_v"] ** 2 * vvar_psd / frequency ** 2 * oscillator_shape,
        "pump": vtune_phase_psd(p, frequency, pump_vtune) * oscillator_shape,
        "r1": vtune_phase_psd(p, frequency, r1_vtune) * oscillator_shape,
        "reference": reference_psd(frequency) * reference_shape,
    }
    total = sum(psd.values())
    carrier = p.n * p.fref
    results = {"jitter_rms_ps": 1e12 * jitter_from_psd(frequency, total, carrier)}
    for name in SOURCES:
        results[f"jitter_{name}_ps"] = 1e12 * jitter_from_psd(frequency, psd[name], carrier)
    for name in SOURCES:
        results[f"share_{name}_pct"] = 100 * (results[f"jitter_{name}_ps"] / results["jitter_rms_ps"]) ** 2
    for offset in (100e3, 1e6, 10e6):
        results[f"phase_noise_{offset / 1e6:g}mhz_dbc".replace(".", "p")] = float(
            np.interp(math.log10(offset), np.log10(frequency), dbc(total)))
    free = white_psd + flicker_psd
    results["free_running_1mhz_dbc"] = float(np.interp(6.0, np.log10(frequency), dbc(free)))
    results["isf_rms_rad_per_fc"] = 1e-15 * float(np.sqrt(np.mean(cycle["sensitivity"] ** 2)))
    results["tank_amplitude_v"] = cycle["amplitude"]
    results["vosc_pushing_mhz_v"] = pushing["vosc_hz_per_v"] / 1e6
    results["vvar_pushing_mhz_v"] = pushing["vvar_hz_per_v"] / 1e6
    results["noise_cpu_min"] = (_children_cpu() - cpu_start) / 60
    results["noise_wall_min"] = (clock.time() - started) / 60
    for name, timing in timings.items():
        results[f"{name}_wall_min"] = timing["wall_s"] / 60

    with open(os.path.join(folder, "phase_noise.json"), "w") as handle:
        json.dump({
            "corner": corner if isinstance(corner, str) else str(corner),
            "carrier_hz": carrier,
            "frequency_hz": frequency.tolist(),
            "dbc_per_hz": {name: dbc(value).tolist() for name, value in psd.items()} | {"total": dbc(total).tolist()},
            "jitter_ps": {name: results[f"jitter_{name}_ps"] for name in SOURCES} | {"total": results["jitter_rms_ps"]},
            "isf": {"phase_rad": cycle["phases"].tolist(), "rad_per_coulomb": cycle["sensitivity"].tolist()},
            "source": "estimate from .noise at the cycle's bias points and the impulse sensitivity function",
        }, handle, indent=1)
    return results


def _children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system
