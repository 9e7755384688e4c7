#!/usr/bin/env python3
import concurrent.futures
import json
import math
import os
import re
import sys
import time as clock
import types

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from holm import band as holm_band, measure, noise, operating, ripple, spice, spurs  # noqa: E402
import loop  # noqa: E402
import vco  # noqa: E402

RIPPLE = spurs.RIPPLE
STEP = 10e-12               # 50 steps a 2 GHz cycle
SETTLE = 300e-9             # the tank, both regulators and the varactor biases settle from the kick
AVERAGE = 10e-9             # one reference period, which takes out the dividers' own ripple
TANK_LOAD = 72e-15          # outbuf, peakdet and wiring per side; div2 is simulated
TUNE_POINTS = (loop.VMID - 0.15, loop.VMID, loop.VMID + 0.15)
VDIG_LOAD = 3e-3            # vdig's served load; the model's view reads vosc alone

# RUNS
# At 1 MHz the fit takes half a period after settling. The sine's crest is
# placed at the window's centre, where the in-phase response that dominates
# a quasi-static path is the part that a linear drift cannot mimic. On one
# period at tt, half periods from 300, 450 and 700 ns gave the tank's
# deviation within +0.2 to +1.7 dB of the whole period's, and one from 200 ns
# read 5.4 dB high on the last of the settling. At 20 MHz four whole periods
# are cheap.
RUNS = {1e6: 0.5e-6, 20e6: 0.2e-6}


class BenchError(RuntimeError):
    pass


def tag(frequency):
    return f"{frequency / 1e6:g}mhz"


def ripple_phase(frequency, window):
    """Phase (rad) at t = 0 that puts the sine's crest at the window's centre."""
    centre = SETTLE + window / 2
    return (math.pi / 2 - 2 * math.pi * frequency * centre) % (2 * math.pi)


# DECK
# vosc's regulator feeds the core and its coil. vdig's regulator carries the
# top level's phase path (refbuf, PFD, div2, C2C, div10, bleed resistors and
# wire loads), clocked by the tank and a 100 MHz reference. The bandgap and
# bias cells run from the same rippled vdd.
def deck(vdd, band, code, vtune, frequency=None, window=None, vosc=None):
    """With FREQUENCY, a transient from the operating point with VOSC at the
    tank's kick; without it, the operating point that gives VOSC."""
    if frequency is None:
        supply = f"vdd vdd 0 {vdd}"
    else:
        phase = math.degrees(ripple_phase(frequency, window))
        supply = f"vdd vdd 0 sin({vdd} {RIPPLE} {frequency:.6g} 0 0 {phase:.6f})"
    path, rail, _ = spurs.phase_path(spurs.top_level_lines())
    if rail != "vdig":
        raise BenchError(f"the dividers run from {rail}, not vdig")
    loads = [port for port in noise.BIAS_OUTPUTS if port not in ("ib_div2", "ib_c2c", "ib_reg_dig")]
    lines = [supply] + noise.bias_lines(loads=loads) + [
        "xregulator vref_reg ib_reg vosc vdd 0 regulator",
        "xregulator_dig vref_reg ib_reg_dig vdig vdd 0 regulator",
    ] + path
    lines += [
        f"vref ref_source 0 pulse(0 {vdd} 2n {loop.EDGE} {loop.EDGE} {loop.PERIOD / 2 - loop.EDGE} {loop.PERIOD})",
        "rref ref_source ref_in 50",
        f".include {os.path.join(spice.ROOT, 'netlist', 'coil.spice')}",
        "xcoil tank_p tank_n vosc coil",
        f"cload_p tank_p 0 {TANK_LOAD}",
        f"cload_n tank_n 0 {TANK_LOAD}",
        f"vtune_source tune_drive 0 {vtune:.6f}",
        f"rtune tune_drive vtune {vco.TUNE_OHMS}",
        f"cfilter vtune 0 {vco.FILTER_CAP}",
        "xcore tank_p tank_n vosc vtune band2 band1 band0 code5 code4 code3 code2 code1 code0 vvar2 vvar1 vvar0 0 vco_core",
    ]

    # CONTROL BITS
    # The logic runs from vdd, so a high bit is vdd through the driver's
    # resistance and carries the ripple to the bank and tail switch gates.
    for name, level in {**loop.bits("band", band, 3), **loop.bits("code", code, 6)}.items():
        lines.append(f"r{name} {'vdd' if level else '0'} {name} {vco.SOURCE_OHMS}")

    lines += [".option method=trap klu", ".control", "set num_threads=1"]
    if frequency is None:
        return "\n".join(lines + ["op", "print v(vosc)", ".endc"])
    stop = SETTLE + window
    lines.insert(-3, f".ic v(tank_p)={vosc + loop.KICK:.6f} v(tank_n)={vosc - loop.KICK:.6f}")
    lines += [
        f"tran {STEP} {stop:.6e} 0 {STEP}",
        "let tank = v(tank_p) - v(tank_n)",
        "wrdata waves tank v(vosc) v(vdig) v(vdd) v(vvar1) v(vtune)",
        ".endc",
    ]
    return "\n".join(lines)


TANK, VOSC, VDIG, VDD, VVAR, VTUNE = range(6)


def operating_vosc(vdd, band, code, vtune, folder):
    os.makedirs(folder, exist_ok=True)
    log = spice.run("op", deck(vdd, band, code, vtune), folder=folder)
    match = re.search(r"^v\(vosc\)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise BenchError("the operating point printed no vosc")
    return float(match.group(1))


def ripple_run(vdd, band, code, vtune, vosc, frequency, folder):
    """Fitted ripple on vosc, vdig and vdd, and the tank's deviation, at FREQUENCY."""
    window = RUNS[frequency]
    name = f"ripple_{tag(frequency)}"
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    started = clock.time()
    spice.run(name, deck(vdd, band, code, vtune, frequency, window, vosc), folder=path)
    wall = clock.time() - started
    time, values = spice.read_table(os.path.join(path, "waves"))
    if time[-1] < SETTLE + window * (1 - 1e-6):
        raise BenchError(f"{name} stopped at {time[-1]:.4g} s")

    # Times from the sine's own zero, so that in_phase follows vdd.
    zero = -ripple_phase(frequency, window) / (2 * math.pi * frequency)
    shifted = time - zero
    span = {"start": SETTLE - zero, "stop": SETTLE + window - zero, "average": AVERAGE}
    signals = (("vosc", VOSC), ("vdig", VDIG), ("vdd", VDD), ("vvar1", VVAR), ("vtune", VTUNE))
    fits = {signal: ripple.sine_fit(shifted, values[:, column], frequency, **span) for signal, column in signals}
    fits["tank"] = ripple.deviation(shifted, values[:, TANK], frequency, **span)
    return {"fits": fits, "wall_s": wall}


# MODEL'S VIEW
# The model bench's pushing run and regulator transfer, at this band, code
# and tuning voltage, put together as the model puts its oscillator paths
# (vosc, vdd and vref), open loop.
def model_view(vdd, band, code, vtune, folder):
    timings = {}
    point = types.SimpleNamespace(band=band, vlock=vtune)
    pushing = spurs.oscillator_pushing(point, folder, code, vdd, timings)
    transfer = spurs.regulator_transfer(vdd, pushing["load"], VDIG_LOAD, spurs.VDIG, folder, timings)
    view = {"vdd_pushing_mhz_v": pushing["vdd_hz_per_v"] / 1e6,
            "vosc_pushing_mhz_v": pushing["vosc_hz_per_v"] / 1e6}
    for frequency in spurs.SPUR_FREQUENCIES:
        paths = [pushing["vdd_hz_per_v"] * RIPPLE,
                 pushing["vosc_hz_per_v"] * transfer[f"vosc_supply_{tag(frequency)}"] * RIPPLE,
                 pushing["vosc_hz_per_v"] * transfer[f"vosc_bias_{tag(frequency)}"] * RIPPLE]
        view[f"deviation_{tag(frequency)}_khz"] = sum(abs(path) for path in paths) / 1e3
    return view


# BENCH
def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.run_folder()
    started = clock.time()
    cpu_start = noise._children_cpu()

    # LOCK POINT
    # Band, tail code and trim as the logic leaves them, at the bias cell's
    # levels, then vtune for 2.000 GHz in that band from the oscillator
    # bench's sweep. The sweep also reads the core alone at vcal_lo and
    # vcal_hi for the gain trim. The deck holds no pump, so the trim is
    # printed with the operating point and enters no run.
    levels = holm_band.bias_point(vdd, os.path.join(folder, "bias"))
    band, frequencies = holm_band.lock_band(vdd, folder, loop.run_all, levels=levels)
    code, _ = operating.tail_code(vdd, band, levels, folder, loop.run_all)
    vco.BIAS.update(levels)
    points = [levels["vcal_lo"]] + list(TUNE_POINTS) + [levels["vcal_hi"]]
    curve, _ = vco.tune_sweep("tune", band, code, points)
    vtune, kvco = loop.lock_voltage([(level, frequency * 1e9) for level, frequency in curve[1:-1]])
    kvco_secant, trim = operating.trim_from_frequencies(curve[0][1] * 1e9, curve[-1][1] * 1e9, levels)
    vosc = operating_vosc(vdd, band, code, vtune, os.path.join(folder, "op"))
    located = clock.time()

    # RIPPLE RUNS
    # The 20 MHz run is the shorter, and the model's pushing run follows it
    # on the same worker.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        slow = pool.submit(ripple_run, vdd, band, code, vtune, vosc, 1e6, folder)
        fast = pool.submit(ripple_run, vdd, band, code, vtune, vosc, 20e6, folder)
        fast.result()
        view = pool.submit(model_view, vdd, band, code, vtune, os.path.join(folder, "model"))
        results = {1e6: slow.result(), 20e6: fast.result()}
        view = view.result()
    cpu = (noise._children_cpu() - cpu_start) / 60
    wall = (clock.time() - started) / 60

    summary = {"corner": corner["name"], "band": band, "code": code, "trim": trim, "kvco_secant": kvco_secant,
               "levels": levels, "vtune": vtune, "kvco": kvco, "vosc": vosc,
               "band_frequencies": {str(key): value for key, value in frequencies.items()}, "model": view,
               "runs": {tag(frequency): {"wall_s": result["wall_s"], "fits": result["fits"]}
                        for frequency, result in results.items()}}
    with open(os.path.join(folder, "ripple_result.json"), "w") as handle:
        json.dump(summary, handle, indent=1)

    # FIGURES
    print(f"band = {band}")
    print(f"tail_code = {code}")
    print(f"trim = {trim}")
    print(f"kvco_secant_mhz_v = {kvco_secant / 1e6:.2f}")
    print(f"vtune_lock_v = {vtune:.4f}")
    print(f"vosc_v = {vosc:.4f}")
    for frequency, result in results.items():
        name, fits = tag(frequency), result["fits"]
        deviation = fits["tank"]["peak"]
        print(f"vdd_ripple_{name}_mv = {1e3 * fits['vdd']['peak']:.4g}")
        print(f"vosc_ripple_{name}_mv = {1e3 * fits['vosc']['peak']:.4g}")
        print(f"vdig_ripple_{name}_mv = {1e3 * fits['vdig']['peak']:.4g}")
        print(f"vvar1_ripple_{name}_mv = {1e3 * fits['vvar1']['peak']:.4g}")
        print(f"vtune_ripple_{name}_uv = {1e6 * fits['vtune']['peak']:.4g}")
        print(f"deviation_{name}_khz = {deviation / 1e3:.4g}")
        print(f"pushing_{name}_mhz_v = {fits['tank']['in_phase'] / RIPPLE / 1e6:.4g}")
        print(f"tank_spur_{name}_dbc = {ripple.tank_spur_dbc(deviation, frequency):.4g}")
        print(f"model_deviation_{name}_khz = {view[f'deviation_{name}_khz']:.4g}")
        print(f"model_tank_spur_{name}_dbc = "
              f"{ripple.tank_spur_dbc(1e3 * view[f'deviation_{name}_khz'], frequency):.4g}")
        print(f"# {name}: tank at {fits['tank']['offset'] / 1e9:.6f} GHz, run {result['wall_s'] / 60:.2f} min wall")
    print(f"model_vdd_pushing_mhz_v = {view['vdd_pushing_mhz_v']:.4g}")
    print(f"model_vosc_pushing_mhz_v = {view['vosc_pushing_mhz_v']:.4g}")
    print(f"ripple_cpu_min = {cpu:.3g}")
    print(f"ripple_wall_min = {wall:.3g}")
    print(f"# lock point found in {(located - started) / 60:.2f} min wall")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, ripple.RippleError, spice.SimulationError,
            spurs.SpurError, noise.NoiseError, loop.BenchError, holm_band.BandError,
            operating.OperatingError) as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        sys.exit(1)
