"""The lock band at a corner: the band whose free-running frequency at vmid lies nearest the target.

The oscillator core and its coil run alone on a bench supply (vosc 1.50 V)
for CORE_RUN, a few bands at a time, with vtune at vmid and the varactor
biases at the levels that the bandgap and bias cells give at the corner. The
search stops once the nearest band has been measured with its neighbour on
the far side of the target. The loop, ripple and amplitude benches all
start from this band, as band search would leave them.
"""
import os

from holm import blocks, measure, spice

TARGET = 2.0e9
START = 4                  # reset band of the logic
CODE = 40                  # reset start code of the logic, at which band search counts
CORE_RUN = 30e-9           # 60 cycles; the frequency is read over the last half
STEP = 10e-12              # 50 steps a 2 GHz cycle
BANDS = 8
VARACTOR_BIASES = ("vvar0", "vvar1", "vvar2")


class BandError(RuntimeError):
    pass


def bits(prefix, value, width):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(width)}


def bias_point(vdd, folder):
    """vvar0 to vvar2, vmid, vcal_lo and vcal_hi from an operating point of the bandgap and bias cells."""
    os.makedirs(folder, exist_ok=True)
    try:
        return blocks.bias_levels(spice.run("bias", blocks.bias_deck(vdd), folder=folder), vdd)
    except blocks.BlockError as error:
        raise BandError(str(error)) from error


def bench_lines(vdd, band, levels, vtune=None):
    """The core and coil on a bench supply, with vtune at vmid unless given and no code bits."""
    missing = [name for name in VARACTOR_BIASES + ("vmid",) if name not in levels]
    if missing:
        raise BandError(f"no bias level for {missing}")
    vtune = levels["vmid"] if vtune is None else vtune
    lines = [
        f".include {os.path.join(spice.ROOT, 'netlist', 'coil.spice')}",
        ".option method=trap",
        "vosc vosc_source 0 1.5",
        "rosc vosc_source vosc 0.5",
        f"vtune vtune 0 {vtune:.6f}",
    ]
    lines += [f"v{name} {name} 0 {levels[name]:.6f}" for name in VARACTOR_BIASES]
    lines += [f"v{name} {name} 0 {vdd * level}" for name, level in bits("band", band, 3).items()]
    lines += [
        "xcore tank_p tank_n vosc vtune band2 band1 band0 code5 code4 code3 code2 code1 code0 vvar2 vvar1 vvar0 0 vco_core",
        "xcoil tank_p tank_n vosc coil",
        "cload_p tank_p 0 60f",
        "cload_n tank_n 0 60f",
        ".ic v(tank_p)=1.52",
    ]
    return lines


def transient_lines(stop):
    """A transient to STOP that writes the tank's differential voltage to the waves table."""
    return [
        f".tran {STEP} {stop:.5g} 0 {STEP}",
        ".control",
        "set num_threads=1",
        "run",
        "let tank = v(tank_p) - v(tank_n)",
        "wrdata waves tank",
        ".endc",
    ]


def core_deck(vdd, band, levels, code=CODE):
    """The oscillator core and coil alone at one code, for a band estimate."""
    lines = bench_lines(vdd, band, levels)
    lines += [f"v{name} {name} 0 {vdd * level}" for name, level in bits("code", code, 6).items()]
    return "\n".join(lines + transient_lines(CORE_RUN))


def next_band(frequencies, target=TARGET):
    """The band to run next, or None once the nearest band is bracketed.

    Band k switches in k MIM units, so frequency falls as the band rises.
    """
    if not frequencies:
        raise BandError("no band measured")
    nearest = min(frequencies, key=lambda band: abs(frequencies[band] - target))
    step = 1 if frequencies[nearest] > target else -1
    neighbour = nearest + step
    if neighbour in frequencies or not 0 <= neighbour < BANDS:
        return None
    return neighbour


def nearest_band(frequencies, target=TARGET):
    if not frequencies:
        raise BandError("no band measured")
    return min(frequencies, key=lambda band: abs(frequencies[band] - target))


def core_frequency(folder):
    time, values = spice.read_table(os.path.join(folder, "waves"))
    return measure.frequency(time, values[:, 0], 0.0, start=CORE_RUN / 2, stop=CORE_RUN)


def lock_band(vdd, folder, run_all, code=CODE, levels=None):
    """The band nearest TARGET at vmid, and the frequencies measured on the way.

    RUN_ALL takes a list of (name, deck, folder) jobs and runs them; the
    frequency of each is read from its folder's waves table. LEVELS are the
    bias cell's levels; without them the bias cell's operating point is run
    here first.
    """
    if levels is None:
        levels = bias_point(vdd, os.path.join(folder, "bias"))
    frequencies = {}
    pending = [START - 1, START, START + 1]
    while pending:
        jobs = [(f"core{band}", core_deck(vdd, band, levels, code=code), os.path.join(folder, f"core{band}"))
                for band in pending]
        run_all(jobs)
        frequencies.update({band: core_frequency(job[2]) for band, job in zip(pending, jobs)})
        following = next_band(frequencies)
        pending = [] if following is None else [following]
    return nearest_band(frequencies), frequencies
