#!/usr/bin/env python3
import concurrent.futures
import importlib.util
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from holm import band as holm_band, blocks, measure, operating, pump, spice  # noqa: E402

PERIOD = 10e-9
STATIC_POINTS = [0.40, 0.625, 0.85, 1.075, 1.30]
GAIN_POINT = 0.85
WORKERS = 3
STEP = 10e-12               # largest step; ngspice shortens it at every edge

# ALIGNED AND HELD-SKEW RUNS
# The bias nodes and the matching loop settle over about 100 ns after the
# first pulse, so the aligned runs are read over their last cycles and
# compared with the cycles before them. The gain run opens with the same
# aligned cycles at GAIN_POINT, which give that point's offset, and then holds
# each skew (fb minus ref, ps) for SKEW_HOLD cycles. The skews alternate in
# sign, so that vtune returns between them. Read at cycle 32 in the
# clean-clone CI on 27268cf (40 cycles, tt, ss and ff), the last four cycles
# moved by at most 0.031, 0.061 and 0.040 ps against the four before (at
# 0.40 V) where the gate allows 0.15 ps, and the offsets lay within 0.04 ps
# of those read at cycle 40; at cycle 28 the ss run at 0.40 V moved 0.17 ps.
ALIGNED_CYCLES = 32
ALIGNED_READ = 4
SKEWS_PS = [100, -100, 50, -50, 20, -20]
SKEW_HOLD = 14
SKEW_READ = 3
OFFSET_LIMIT_PS = 1.5       # pump_static_offset
GAIN_BAND = 0.02            # pump_charge_gain_low and _high about 1
MOVE_SHARE = 0.1            # a reading still moving by more than this share of its row's limit fails

# GAIN TRIM
# Band, tail code and trim are found as the loop bench finds them, with its
# own decks: the whole loop settles at vmid, then holds vtune at vcal_lo and
# vcal_hi with the pump in hold, and the logic's trim follows from the two
# frequencies. The core alone reads a few per cent more Kvco than the whole
# loop, which moved the trim by up to three codes.
LOOP_SPEC = importlib.util.spec_from_file_location("loop_bench", os.path.join(os.path.dirname(__file__), "loop.py"))
loop = importlib.util.module_from_spec(LOOP_SPEC)
sys.modules[LOOP_SPEC.name] = loop     # so that the workers find its functions
LOOP_SPEC.loader.exec_module(loop)


class BenchError(RuntimeError):
    pass


def run_all(jobs):
    """Runs (name, deck, folder) jobs, at most WORKERS at a time, and returns each one's table."""
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(WORKERS, len(jobs))) as pool:
        return [run[:2] for run in pool.map(loop.simulate, jobs)]


def held_frequency(time, values, level):
    """The tank's frequency in a whole-loop hold run, once the hold has brought vtune to LEVEL."""
    held = measure.window_mean(time, values[:, loop.VTUNE], *loop.FREE_MEASURE)
    if not abs(held - level) <= loop.HOLD_TOLERANCE:
        raise BenchError(f"the pump's hold left vtune at {held:.4f} V against {level:.4f} V")
    return loop.tank_frequency(time, values, *loop.FREE_MEASURE)


def lock_trim(tables, levels):
    """Kvco as the logic counts it and the trim it picks, from the vcal_lo and vcal_hi hold runs' tables."""
    holds = ("vcal_lo", "vcal_hi")
    if len(tables) != len(holds):
        raise BenchError("a hold run is missing")
    frequencies = [held_frequency(*table, levels[hold]) for hold, table in zip(holds, tables)]
    return operating.trim_from_frequencies(*frequencies, levels)


# PHASE DETECTOR AND PUMP RUNS
# The model bench's deck: refbuf, PFD and pump into the filter with the
# core's share and the route on vtune, held at the level through 10 Mohm,
# with the bias held at the cells' operating point. The pump gets its own
# supply here, so that its power is read alone.
def loop_netlist(trim, vtune, vdd, c_var, levels, skews):
    lines, _ = blocks.pfd_deck(trim, vtune, vdd, c_var, levels, skews)
    pump_lines = [index for index, line in enumerate(lines) if line.startswith("xcp ")]
    if len(pump_lines) != 1 or not lines[pump_lines[0]].endswith(" vdd 0 cp"):
        raise BenchError("the PFD deck holds no single pump on vdd")
    lines[pump_lines[0]] = lines[pump_lines[0]][:-len(" vdd 0 cp")] + " vddcp 0 cp"
    return lines + [f"vddcp vddcp 0 {vdd}"]


def loop_control(cycles):
    stop = 2e-9 + cycles * PERIOD
    return [
        ".control",
        "set num_threads=1",
        # only what is read is kept; the solution does not change
        "save v(ref_in) v(ref) v(fb) v(up) v(dn) i(vmeasure) i(vddcp)",
        f"tran 1p {stop:.6g} 0 {STEP}",
        "let into_vtune = i(vmeasure)",
        "let pump_supply = -i(vddcp)",
        "wrdata waves v(ref_in) v(ref) v(fb) v(up) v(dn) into_vtune pump_supply",
        ".endc",
    ]


REF, FB, UP, DOWN, INTO_VTUNE, PUMP_SUPPLY = range(1, 7)


def gain_skews():
    return [0.0] * ALIGNED_CYCLES + [1e-12 * skew for skew in SKEWS_PS for _ in range(SKEW_HOLD)]


def read_cycles(table, cycles, clock_level, pfd_level):
    """Phase error at the PFD's inputs, charge into vtune, up and dn widths and pump supply current, a cycle each."""
    time, values = table
    reference = measure.crossings(time, values[:, REF], clock_level / 2, "rise")
    feedback = measure.crossings(time, values[:, FB], clock_level / 2, "rise")
    if reference.size < cycles or feedback.size == 0:
        raise BenchError(f"{reference.size} reference edges at the PFD, {cycles} needed")
    reference = reference[:cycles]
    errors = measure.phase_errors(reference, feedback, PERIOD)
    if np.isnan(errors).any():
        raise BenchError("a feedback edge is missing")
    starts = reference - 2e-9
    charges = pump.cycle_charges(time, values[:, INTO_VTUNE], starts, PERIOD)
    supply = pump.cycle_charges(time, values[:, PUMP_SUPPLY], starts, PERIOD) / PERIOD
    # a cycle's pulses start within 300 ps after its reference edge at a skew of +-100 ps
    up = pump.pulse_widths(time, values[:, UP], pfd_level / 2, reference - 150e-12, 900e-12)
    down = pump.pulse_widths(time, values[:, DOWN], pfd_level / 2, reference - 150e-12, 900e-12)
    return errors, charges, up, down, supply


def cycle_offsets_ps(errors, charges, icp):
    """The phase error at which each cycle's charge would be zero, in ps, positive for net down charge."""
    return np.array([1e12 * error + pump.offset_ps(charge, icp) for error, charge in zip(errors, charges)])


def skew_blocks(skews):
    """(skew, indices of its held cycles) in the order of the run, the aligned lead first."""
    skews = np.asarray(skews, dtype=float)
    changes = np.flatnonzero(np.diff(skews)) + 1
    return [(float(skews[block[0]]), block) for block in np.split(np.arange(skews.size), changes)]


def gain_figures(skews, errors, charges, icp):
    """Per-skew gains and their movement, and the least-squares slope and its standard error.

    Each skew is read over the last SKEW_READ cycles that hold it, against
    the aligned lead's last ALIGNED_READ cycles.
    """
    blocks_of_run = skew_blocks(skews)
    lead_skew, lead = blocks_of_run[0]
    if lead_skew != 0 or lead.size < 2 * ALIGNED_READ:
        raise BenchError("the gain run must open with aligned cycles")
    aligned = lead[-ALIGNED_READ:]
    aligned_error, aligned_charge = float(np.mean(errors[aligned])), float(np.mean(charges[aligned]))
    gains, moves, read = {}, {}, list(aligned)
    for skew, held in blocks_of_run[1:]:
        if skew == 0 or held.size < 2 * SKEW_READ:
            raise BenchError(f"the skew of {skew * 1e12:.0f} ps is held for {held.size} cycles")
        per_cycle = (charges[held] - aligned_charge) / (icp * (errors[held] - aligned_error))
        gains[skew] = float(np.mean(per_cycle[-SKEW_READ:]))
        moves[skew] = pump.settle_movement(per_cycle, SKEW_READ)
        read += list(held[-SKEW_READ:])
    slope, spread = pump.gain_slope(errors[read], charges[read], icp)
    return gains, moves, slope, spread


# DC CURRENTS
def dc_figures(table):
    """Icp at vmid, the worst up/down mismatch and the worst idle current over the window."""
    sweep, currents = table
    up, down, idle = currents[:, 0], currents[:, 1], currents[:, 2]
    if np.any(up <= 0) or np.any(down <= 0):
        raise BenchError("the pump does not source and sink over the whole window")
    icp = 0.5 * float(np.interp(blocks.VMID, sweep, up) + np.interp(blocks.VMID, sweep, down))
    mismatch = (up - down) / (0.5 * (up + down))
    return icp, pump.worst(mismatch), float(np.max(np.abs(idle)))


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.run_folder()
    clock_level = blocks.phase_path_supply(vdd)[1]
    pfd_level = blocks.pfd_supply(vdd)[1]

    def job(name, body):
        return (name, body, os.path.join(folder, name))

    # BAND, TAIL CODE AND VTUNE CAPACITANCE
    levels = holm_band.bias_point(vdd, os.path.join(folder, "bias"))
    band, _ = holm_band.lock_band(vdd, folder, run_all, levels=levels)
    capacitance_body, marks = blocks.vtune_capacitance_deck(band, levels["vmid"], vdd, levels)
    capacitance = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    capacitance_run = capacitance.submit(loop.simulate, job("vtune_cap", capacitance_body))
    code, _ = operating.tail_code(vdd, band, levels, folder, run_all)
    c_var = blocks.vtune_capacitance(*capacitance_run.result()[:2], marks)
    capacitance.shutdown()
    if not 0 < c_var < 20e-12:
        raise BenchError(f"vtune capacitance {c_var:.3g} F is not plausible")

    # GAIN TRIM
    top = loop.top_netlist(folder, [])

    def loop_job(name, **kwargs):
        return (name, loop.deck(top, vdd, band=band, code=code, **kwargs), os.path.join(folder, name))

    vosc = loop.operating_point(top, vdd, band, code, loop.VMID, os.path.join(folder, "op"))
    _, _, log = loop.simulate(loop_job("settle", vtune=loop.VMID, stop=loop.SETTLE_RUN, state={"vosc": vosc}))
    state = {node: loop.printed(log, f"state{index}") for index, node in enumerate(loop.STATE_NODES)}
    holds = ["vcal_lo", "vcal_hi"]
    runs = loop.run_all([loop_job(hold, vtune=levels[hold], stop=loop.TUNE_RUN, state=state, hold=hold)
                         for hold in holds])
    kvco_secant, trim = lock_trim([run[:2] for run in runs], levels)

    # ALIGNED, HELD-SKEW AND DC RUNS
    # The gain run is the longest, so it starts first.
    points = [GAIN_POINT] + [point for point in STATIC_POINTS if point != GAIN_POINT]
    solved = {("bias", vdd): levels}
    jobs = []
    for index, point in enumerate(points):
        skews = gain_skews() if point == GAIN_POINT else [0.0] * ALIGNED_CYCLES
        netlist = loop_netlist(trim, point, vdd, c_var, None, skews)
        bias = blocks.solve_pump_bias(folder, f"point{index}", netlist, vdd, solved)
        netlist = loop_netlist(trim, point, vdd, c_var, bias, skews)
        jobs.append(job(f"point{index}", "\n".join(netlist + loop_control(len(skews)))))
    jobs.append(job("dc", blocks.pump_deck(trim, vdd)))
    tables = run_all(jobs)
    icp, mismatch, leakage = dc_figures(tables[-1])

    # STATIC OFFSET
    offsets, moves = {}, {}
    for point, table in zip(points, tables):
        errors, charges, up, down, supply = read_cycles(table, ALIGNED_CYCLES, clock_level, pfd_level)
        per_cycle = cycle_offsets_ps(errors, charges, icp)
        offsets[point] = float(np.mean(per_cycle[-ALIGNED_READ:]))
        moves[point] = pump.settle_movement(per_cycle, ALIGNED_READ)
        if point == GAIN_POINT:
            aligned = slice(ALIGNED_CYCLES - ALIGNED_READ, ALIGNED_CYCLES)
            reset = float(np.mean(0.5 * (up[aligned] + down[aligned])))
            power = vdd * float(np.mean(supply[aligned]))

    # CHARGE GAIN
    skews = gain_skews()
    errors, charges, up, down, _ = read_cycles(tables[0], len(skews), clock_level, pfd_level)
    gains, gain_moves, slope, spread = gain_figures(skews, errors, charges, icp)
    skewed = [held[-SKEW_READ:] for skew, held in skew_blocks(skews)[1:]]
    width_error = np.concatenate([(up - down - errors)[cycles] for cycles in skewed])

    # FIGURES
    print(f"band = {band}")
    print(f"tail_code = {code}")
    print(f"trim = {trim}")
    print(f"kvco_secant_mhz_v = {kvco_secant / 1e6:.2f}")
    print(f"c_var_pf = {c_var * 1e12:.3f}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"mismatch_pct = {100 * mismatch:.4f}")
    print(f"leak_na = {1e9 * leakage:.4f}")
    for point in STATIC_POINTS:
        tag = f"{int(round(point * 1000)):04d}mv"
        print(f"static_offset_{tag}_ps = {offsets[point]:.4f}")
        print(f"static_offset_{tag}_move_ps = {moves[point]:.4f}")
    worst_offset = pump.worst(list(offsets.values()))
    worst_move = pump.worst(list(moves.values()))
    print(f"static_offset_ps = {abs(worst_offset):.4f}")
    print(f"static_offset_signed_ps = {worst_offset:.4f}")
    print(f"static_offset_move_ps = {abs(worst_move):.4f}")
    for skew, gain in gains.items():
        tag = f"{'p' if skew > 0 else 'm'}{abs(round(skew * 1e12)):03d}ps"
        print(f"charge_gain_{tag} = {gain:.5f}")
        print(f"charge_gain_{tag}_move = {gain_moves[skew]:.5f}")
    worst_gain_move = pump.worst(list(gain_moves.values()))
    print(f"charge_gain_min = {min(gains.values()):.5f}")
    print(f"charge_gain_max = {max(gains.values()):.5f}")
    print(f"charge_gain_move = {abs(worst_gain_move):.5f}")
    print(f"charge_gain_slope = {slope:.5f}")
    print(f"charge_gain_slope_spread = {spread:.5f}")
    print(f"reset_ps = {1e12 * reset:.3f}")
    print(f"width_skew_error_ps = {1e12 * pump.worst(width_error):.3f}")
    print(f"power_mw = {1e3 * power:.4f}")

    # SETTLED CHECK
    unsettled = []
    if abs(worst_move) > MOVE_SHARE * OFFSET_LIMIT_PS:
        unsettled.append(f"the static offset still moves by {worst_move:.3f} ps")
    if abs(worst_gain_move) > MOVE_SHARE * GAIN_BAND:
        unsettled.append(f"a charge gain still moves by {worst_gain_move:.4f}")
    if unsettled:
        raise BenchError(" and ".join(unsettled))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop.BenchError, pump.PumpError, measure.MeasurementError, spice.SimulationError,
            blocks.BlockError, holm_band.BandError, operating.OperatingError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
