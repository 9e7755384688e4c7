#!/usr/bin/env python3
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from holm import spice

LOADS_MA = (2, 10)
SERVED_MA = {"vdig": 3, "vosc": 5}   # the load each instance carries in the loop
NOMINAL_VOSC = 1.50
DROPOUT_TOLERANCE = 0.01    # vosc at 10 mA within 1 % of its value at 2 mA
BREAK_DEVICE = "xmn_fb"     # feedback input of the error amplifier
BREAK_NET = "fb"
FAST_UNTIL = 4e-6           # ref_fast released after the supply ramp and 128 reference cycles
STEP_AT = 1e-6
RIPPLE_HZ = 4e9             # twice the oscillator frequency
CELLS = """xbg vbg iptat_in vdd 0 bandgap
xbias vbg iptat_in 0 0 0 0 fast icp ib_amp ib_div2 ib_c2c ib_out ib_det ib_comp ib_reg
+ iwin iptat vmid vcal_lo vcal_hi vref_reg vvar2 vvar1 vvar0 ib_reg_dig vdd 0 bias
.subckt diode_load in
xn in in 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
xl_icp icp diode_load
xl_amp ib_amp diode_load
xl_div2 ib_div2 diode_load
xl_c2c ib_c2c diode_load
xl_out ib_out diode_load
xl_det ib_det diode_load
xl_comp ib_comp diode_load
xl_win iwin diode_load
xl_ptat iptat diode_load
xl_regd ib_reg_dig diode_load
"""


class BenchError(RuntimeError):
    pass


# NETLIST AND LOG HANDLING

def subcircuit(netlist, cell):
    """The lines of CELL's .subckt block, continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:index + 1]
    raise BenchError(f"no complete subcircuit {cell} in the netlist")


def open_loop(netlist, cell, device, net):
    """A copy of CELL, named CELL_open, whose DEVICE takes its gate from a new net.

    The copy adds two ports at the end: NET itself and NET_in, the gate that the
    loop-break source drives.
    """
    block = subcircuit(netlist, cell)
    header = block[0].split()
    out = [" ".join([".subckt", f"{cell}_open"] + header[2:] + [net, f"{net}_in"])]
    found = 0
    for line in block[1:]:
        words = line.split()
        if words and words[0].lower() == device.lower():
            if len(words) < 5 or words[2].lower() != net.lower():
                raise BenchError(f"{device} does not take its gate from {net}")
            words[2] = f"{net}_in"
            line = " ".join(words)
            found += 1
        out.append(line)
    if found != 1:
        raise BenchError(f"{device} appears {found} times in {cell}")
    return "\n".join(out)


def figures(log, names):
    """Values printed as NAME = NUMBER, the last one for each name; a missing name raises."""
    values = {}
    for match in re.finditer(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            values.pop(match.group(1), None)
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"not measured: {', '.join(missing)}")
    return {name: values[name] for name in names}


def worst(results, key):
    """The lowest KEY over the loads in RESULTS, with its load."""
    if not results:
        raise BenchError("no loads measured")
    load = min(results, key=lambda name: results[name][key])
    return results[load][key], load


# DECKS

def regulator_under_test(load_ma, cell="regulator"):
    """ref_fast through its driver, the regulator and its resistive load."""
    return f"""rfast fastsource fast 1k
xreg vref_reg ib_reg vosc vdd 0 {cell}
rload vosc 0 {NOMINAL_VOSC / (load_ma * 1e-3):.4g}"""


def closed_loop(vdd, load_ma):
    """vosc, pass device bias and supply rejection at one load."""
    return f"""{CELLS}
vsupply vdd 0 dc {vdd} ac 1
vref_fast fastsource 0 dc 0
{regulator_under_test(load_ma)}
.option method=trap
.control
set num_threads=1
op
let vosc_v = v(vosc)
let pass_vds = v(vdd) - v(vosc)
let pass_vdsat = abs(@m.xreg.xmp_pass.msky130_fd_pr__pfet_01v8[vdsat])
print vosc_v pass_vds pass_vdsat
ac dec 20 1k 1g
let rejection = -db(v(vosc))
meas ac psrr_1mhz find rejection at=1e6
meas ac psrr_20mhz find rejection at=20e6
print psrr_1mhz psrr_20mhz
.endc
"""


def loop_gain(vdd, load_ma, opened):
    """Loop gain broken at the amplifier's feedback gate by a large L and C."""
    return f"""{CELLS}
{opened}
vsupply vdd 0 dc {vdd}
vref_fast fastsource 0 dc 0
{regulator_under_test(load_ma, f"{BREAK_NET} {BREAK_NET}_in regulator_open")}
lbreak {BREAK_NET} {BREAK_NET}_in 1e6
cbreak {BREAK_NET}_in inject 1
vinject inject 0 dc 0 ac 1
.option method=trap
.control
set num_threads=1
ac dec 40 10 10g
let gain = -v({BREAK_NET}) / v({BREAK_NET}_in)
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
meas ac loop_dc_db find gain_db at=100
meas ac unity_hz when gain_db=0 fall=1
meas ac unity_phase find phase at=unity_hz
let margin = 180 + unity_phase
print loop_dc_db unity_hz margin
.endc
"""


def start_up(vdd, load_ma):
    """Supply ramp with ref_fast high, then released."""
    return f"""{CELLS}
vsupply vdd 0 dc {vdd} pwl(0 0 2u {vdd})
vref_fast fastsource 0 dc 0 pwl(0 0 2u {vdd} {FAST_UNTIL} {vdd} {FAST_UNTIL + 100e-12} 0)
{regulator_under_test(load_ma)}
.option method=trap
.control
set num_threads=1
tran 5n 40u
meas tran vosc_release find v(vosc) at={FAST_UNTIL}
meas tran vosc_final find v(vosc) at=39u
meas tran vosc_peak max v(vosc)
let release_error = 100 * (vosc_release - vosc_final) / vosc_final
let overshoot = 100 * (vosc_peak - vosc_final) / vosc_final
let settle_level = 0.99 * vosc_final
meas tran settle_time when v(vosc)=$&settle_level rise=1
print release_error overshoot settle_time vosc_final
.endc
"""


def load_transients(vdd):
    """A 4 to 6 mA load step in 10 ns, then 2 mA of 4 GHz ripple on a 5 mA load."""
    return f"""{CELLS}
vsupply vdd 0 dc {vdd}
vref_fast fastsource 0 dc 0
{regulator_under_test(4)}
istep vosc 0 dc 0 pwl(0 0 {STEP_AT} 0 {STEP_AT + 10e-9} 2m)
.option method=trap
.control
set num_threads=1
tran 1n 4u
meas tran step_before find v(vosc) at={STEP_AT}
meas tran step_low min v(vosc) from={STEP_AT} to=4u
meas tran step_after find v(vosc) at=3.9u
let step_droop = 1e3 * (step_before - step_low)
let step_shift = 1e3 * (step_before - step_after)
print step_droop step_shift
alter rload = {NOMINAL_VOSC / 5e-3:.4g}
alter @istep[pwl] = [ 0 0 1 0 ]
alter @iripple[sin] = [ 0 2m {RIPPLE_HZ} ]
tran 5p 12n 8n
meas tran ripple_high max v(vosc) from=9n to=12n
meas tran ripple_low min v(vosc) from=9n to=12n
let ripple = 1e3 * (ripple_high - ripple_low)
print ripple
.endc
iripple vosc 0 dc 0 sin(0 0 {RIPPLE_HZ})
"""


# BENCH

def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        opened = open_loop(handle.read(), "regulator", BREAK_DEVICE, BREAK_NET)

    results = {}
    for load in LOADS_MA:
        log = spice.run(f"regulator_closed_{load}ma", closed_loop(vdd, load))
        results[load] = figures(log, ["vosc_v", "pass_vds", "pass_vdsat", "psrr_1mhz", "psrr_20mhz"])
        log = spice.run(f"regulator_loop_{load}ma", loop_gain(vdd, load, opened))
        results[load].update(figures(log, ["loop_dc_db", "unity_hz", "margin"]))
    served = {}
    for rail, load in SERVED_MA.items():
        log = spice.run(f"regulator_closed_{rail}", closed_loop(vdd, load))
        served[rail] = figures(log, ["psrr_1mhz", "psrr_20mhz"])
    log = spice.run("regulator_start", start_up(vdd, 5))
    start = figures(log, ["release_error", "overshoot", "settle_time", "vosc_final"])
    log = spice.run("regulator_load", load_transients(vdd))
    transient = figures(log, ["step_droop", "step_shift", "ripple"])

    light, heavy = results[LOADS_MA[0]], results[LOADS_MA[-1]]
    held = abs(heavy["vosc_v"] - light["vosc_v"]) <= DROPOUT_TOLERANCE * light["vosc_v"]
    saturated = heavy["pass_vds"] >= heavy["pass_vdsat"]
    for load, values in results.items():
        print(f"vosc_{load}ma_v = {values['vosc_v']:.5g}")
        print(f"phase_margin_{load}ma_deg = {values['margin']:.4g}")
        print(f"unity_{load}ma_mhz = {values['unity_hz'] / 1e6:.4g}")
        print(f"loop_dc_{load}ma_db = {values['loop_dc_db']:.4g}")
        print(f"psrr_1mhz_{load}ma_db = {values['psrr_1mhz']:.4g}")
        print(f"psrr_20mhz_{load}ma_db = {values['psrr_20mhz']:.4g}")
    print(f"pass_vds_10ma_v = {heavy['pass_vds']:.4g}")
    print(f"pass_vdsat_10ma_v = {heavy['pass_vdsat']:.4g}")
    print(f"dropout_ok = {int(held and saturated)}")
    print(f"phase_margin_deg = {worst(results, 'margin')[0]:.4g}")
    print(f"psrr_1mhz_db = {worst(results, 'psrr_1mhz')[0]:.4g}")
    print(f"psrr_20mhz_db = {worst(results, 'psrr_20mhz')[0]:.4g}")
    for rail, values in served.items():
        print(f"psrr_1mhz_{rail}_db = {values['psrr_1mhz']:.4g}")
        print(f"psrr_20mhz_{rail}_db = {values['psrr_20mhz']:.4g}")
    print(f"start_release_error_pct = {start['release_error']:.4g}")
    print(f"start_overshoot_pct = {start['overshoot']:.4g}")
    print(f"start_settle_us = {start['settle_time'] * 1e6:.4g}")
    print(f"step_droop_mv = {transient['step_droop']:.4g}")
    print(f"step_shift_mv = {transient['step_shift']:.4g}")
    print(f"ripple_4ghz_mv = {transient['ripple']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError) as error:
        print(f"regulator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
