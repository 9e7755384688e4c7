import math

import numpy as np
import pytest

from holm import blocks, spice


# FILTER FIT
def admittance(frequency, r1, c1, c2):
    omega = 2j * np.pi * np.asarray(frequency)
    return omega * c2 + omega * c1 / (1 + omega * r1 * c1)


def test_filter_fit_known_network():
    frequency = np.logspace(3, 9, 61)
    r1, c1, c2 = blocks.fit_filter(frequency, admittance(frequency, 3370, 85e-12, 4.2e-12))
    assert r1 == pytest.approx(3370, rel=1e-4)
    assert c1 == pytest.approx(85e-12, rel=1e-4)
    assert c2 == pytest.approx(4.2e-12, rel=1e-4)


def test_filter_fit_refuses_other_networks():
    frequency = np.logspace(3, 9, 61)
    second_branch = admittance(frequency, 3370, 85e-12, 4.2e-12) + admittance(frequency, 30e3, 40e-12, 0)
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(frequency, second_branch)


# OSCILLATOR
def sweep_waves(frequencies, step=10e-12):
    dwell = blocks.OSC_SETTLE + blocks.OSC_WINDOW
    stop = blocks.OSC_START + blocks.OSC_WINDOW + (len(blocks.SWEEP) - 1) * dwell
    time = np.arange(0, stop + step / 2, step)
    level = np.clip(((time - blocks.OSC_START - blocks.OSC_WINDOW) // dwell + 1).astype(int), 0, len(blocks.SWEEP) - 1)
    vtune = np.asarray(blocks.SWEEP)[level]
    phase = np.cumsum(np.asarray(frequencies)[level]) * step
    return time, np.column_stack([0.6 * np.sin(2 * np.pi * phase), vtune])


def test_sweep_curve_reads_each_level():
    frequencies = [1.95e9 + 10e6 * index for index in range(len(blocks.SWEEP))]
    curve = blocks.sweep_curve(*sweep_waves(frequencies))
    assert [point[0] for point in curve] == pytest.approx(blocks.SWEEP, abs=1e-3)
    assert [point[1] for point in curve] == pytest.approx(frequencies, rel=2e-4)


def test_lock_point_takes_the_band_nearest_vmid():
    curves = {3: [[0.4, 1.98e9], [1.3, 2.07e9]],     # 2 GHz at 0.60 V
              4: [[0.4, 1.95e9], [1.3, 2.04e9]],     # 2 GHz at 0.90 V
              5: [[0.4, 1.90e9], [1.3, 1.99e9]]}     # out of reach
    assert blocks.lock_point(curves) == (4, pytest.approx(0.90))
    swapped = {3: curves[4], 4: curves[3], 5: curves[5]}
    assert blocks.lock_point(swapped) == (3, pytest.approx(0.90))
    with pytest.raises(blocks.BlockError):
        blocks.lock_point({5: curves[5]})


def test_vtune_capacitance_from_steps():
    bias = {node: 0.85 for node in blocks.BIAS_NODES}
    _, marks = blocks.vtune_capacitance_deck(4, 0.9, 1.8, bias)
    first, second, stop = marks
    time = np.arange(0, stop, 10e-12)
    total = 3e-12
    step = blocks.INJECT_AMPS * blocks.INJECT_WIDTH / total
    vtune = 0.9 + step * ((time > first) & (time < second + blocks.INJECT_WIDTH))
    values = np.column_stack([np.zeros_like(time), vtune])
    assert blocks.vtune_capacitance(time, values, marks) == pytest.approx(total - blocks.FILTER_SHARE, rel=1e-3)
    with pytest.raises(blocks.BlockError):
        blocks.vtune_capacitance(time, np.column_stack([np.zeros_like(time), 1.8 - vtune]), marks)


def admittance_waves(core, conductance=2e-6, drift=0.0, ripple=50e-6, step=10e-12):
    """vtune and the current into it for a capacitance CORE beside the bench's, growing by DRIFT a period."""
    body, marks = blocks.vtune_admittance_deck(4, 37, 0.6, 1.8, {node: 0.85 for node in blocks.BIAS_NODES})
    start, period, periods = marks
    time = np.arange(0, start + periods * period + step / 2, step)
    omega = 2 * np.pi / period
    phase = omega * np.clip(time - start, 0, None)
    vtune = 0.6 + 0.015 * np.sin(phase)
    total = core * (1 + drift * (time - start) / period) + blocks.FILTER_SHARE
    current = conductance * (vtune - 0.6) + total * 0.015 * omega * np.cos(phase) * (time > start)
    current += ripple * np.sin(2 * np.pi * 2e9 * time)
    return time, np.column_stack([np.zeros_like(time), vtune, current]), marks


def test_vtune_capacitance_at_crossover_reads_a_known_load():
    for core in (2.8e-12, 4.6e-12):
        time, values, marks = admittance_waves(core)
        assert blocks.vtune_capacitance_at_crossover(time, values, marks) == pytest.approx(core, rel=0.01)


def test_vtune_capacitance_at_crossover_fails_on_a_bad_run():
    time, values, marks = admittance_waves(3e-12)
    flipped = values.copy()
    flipped[:, 2] = -flipped[:, 2]
    with pytest.raises(blocks.BlockError):
        blocks.vtune_capacitance_at_crossover(time, flipped, marks)
    with pytest.raises(blocks.BlockError):
        blocks.vtune_capacitance_at_crossover(*admittance_waves(3e-12, drift=0.05))
    short = time < marks[0] + 2.5 * marks[1]
    with pytest.raises(blocks.BlockError):
        blocks.vtune_capacitance_at_crossover(time[short], values[short], marks)


def test_bias_levels_from_log():
    log = "\n".join(f"{node} = {0.5 + 0.1 * index:.3f}" for index, node in enumerate(blocks.BIAS_NODES))
    levels = blocks.bias_levels("Circuit: bias\n" + log + "\n", 1.8)
    assert levels["vvar0"] == pytest.approx(0.5)
    assert levels["vcal_hi"] == pytest.approx(1.0)
    with pytest.raises(blocks.BlockError):
        blocks.bias_levels(log.replace("vmid", "vmud"), 1.8)
    with pytest.raises(blocks.BlockError):
        blocks.bias_levels(log.replace("= 0.800", "= 2.800"), 1.8)
    # the bound is the corner's supply: vcal_hi at 1.0 V is out of range on a 0.95 V supply
    with pytest.raises(blocks.BlockError):
        blocks.bias_levels(log, 0.95)


# PUMP
def test_pump_figures_signs():
    vtune = np.array([0.4, 0.85, 1.3])
    up = np.array([810e-6, 808e-6, 800e-6])
    down = np.array([790e-6, 792e-6, 800e-6])
    idle = np.array([1e-12, -2e-12, -3e-12])
    mean, mismatch, leakage, window = blocks.pump_figures(vtune, up, down, idle, 0.85)
    assert mean == pytest.approx(800e-6)
    assert mismatch == pytest.approx(0.02)
    assert leakage == pytest.approx(-2e-12)
    assert window == pytest.approx(20e-6 / 800e-6)
    _, swapped, _, _ = blocks.pump_figures(vtune, down, up, idle, 0.85)
    assert swapped == pytest.approx(-0.02)
    with pytest.raises(blocks.BlockError):
        blocks.pump_figures(vtune, -up, down, idle, 0.85)


def test_capacitance_lines_read_a_known_capacitor(tmp_path):
    # a 0.7 pF capacitor and 1 Mohm through the bench's own control lines
    body = "\n".join(["vtune vtune 0 dc 0.6 ac 1", "cload vtune 0 0.7p", "rload vtune 0 1meg", ".control"]
                     + blocks.capacitance_lines("vtune", [0.6, 1.1]) + [".endc"])
    log = spice.run("capacitance", body, folder=str(tmp_path), header=[])
    assert blocks.pump_capacitances(log, 2) == pytest.approx([0.7e-12, 0.7e-12], rel=1e-3)


def test_pump_capacitances_keep_their_order():
    log = "pump_cap_1 = 6.6e-13\npump_cap_0 = 2.9e-13\n"
    assert blocks.pump_capacitances(log, 2) == pytest.approx([0.29e-12, 0.66e-12])


def test_pump_capacitances_missing_or_garbled_fail():
    with pytest.raises(blocks.BlockError):
        blocks.pump_capacitances("pump_cap_0 = 2.9e-13\n", 2)
    with pytest.raises(blocks.BlockError):
        blocks.pump_capacitances("pump_cap_0 = 2.9e-13\npump_cap_1 = 6.6e-1x\n", 2)
    with pytest.raises(blocks.BlockError):
        blocks.pump_capacitances("pump_cap_0 = -2.9e-13\n", 1)


# PHASE DETECTOR
def pfd_waves(gain, reset, offset_current=0.0, vdd=1.8, step=1e-12, input_skew=0.0, skews=None, memory=0.0):
    """ref_in, ref, fb, up, dn and the current into vtune; the fb input crosses INPUT_SKEW after the applied skew.

    MEMORY times the previous cycle's charge is added to each cycle, 1 ns after its pulses.
    """
    skews = blocks.PFD_SKEWS if skews is None else skews
    cycles = len(skews)
    stop = 2e-9 + cycles * 10e-9
    time = np.arange(0, stop, step)
    ref_in = np.zeros_like(time)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    current = np.full_like(time, offset_current)
    carried = 0.0
    for index, skew in enumerate(skews):
        # half a step off the grid, so that no edge ties with a time point
        edge = 2e-9 + index * 10e-9 + step / 2
        ref_in[(time >= edge) & (time < edge + 5e-9)] = vdd
        ref[(time >= edge + 80e-12) & (time < edge + 5e-9)] = vdd
        fb[(time >= edge + 80e-12 + skew + input_skew) & (time < edge + 5e-9)] = vdd
        start = edge + 80e-12 + 150e-12
        end = start + max(skew, 0) * gain + max(-skew, 0) * gain + reset
        up_start = end - reset - max(skew, 0) * gain
        down_start = end - reset - max(-skew, 0) * gain
        up[(time >= up_start) & (time < end)] = vdd
        down[(time >= down_start) & (time < end)] = vdd
        current[(time >= up_start) & (time < end)] += 800e-6
        current[(time >= down_start) & (time < end)] -= 800e-6
        tail = (time >= edge + 1e-9) & (time < edge + 2e-9)
        current[tail] += carried / 1e-9
        carried = memory * (800e-6 * gain * skew + carried)
    return time, np.column_stack([ref_in, ref, fb, up, down, current])


def add_charge(time, values, cycles, charge):
    """CHARGE more into vtune in each of CYCLES, 3 ns after its reference edge."""
    for index in cycles:
        edge = 2e-9 + index * 10e-9
        values[(time >= edge + 3e-9) & (time < edge + 4e-9), 5] += charge / 1e-9


def test_pfd_figures_gain_and_reset():
    time, values = pfd_waves(gain=1.1, reset=190e-12)
    figures = blocks.pfd_figures(time, values, 1.8, icp=800e-6)
    assert figures["pfd_gain"] == pytest.approx(1.1, abs=0.01)
    assert figures["reset_delay"] == pytest.approx(190e-12, abs=1e-12)
    assert figures["reference_delay"] == pytest.approx(80e-12, abs=1e-12)
    assert figures["charge_gain"] == pytest.approx(800e-6 * 1.1, rel=0.02)
    assert abs(figures["offset_charge"]) < 1e-18


def test_pfd_figures_charge_table_over_the_skews():
    time, values = pfd_waves(gain=1.0, reset=190e-12)
    figures = blocks.pfd_figures(time, values, 1.8, icp=800e-6)
    assert figures["skews"] == pytest.approx([-100e-12, -30e-12, -10e-12, 0.0, 10e-12, 30e-12, 100e-12])
    assert figures["charges"] == pytest.approx([800e-6 * skew for skew in figures["skews"]], abs=1e-15)


def test_pfd_figures_offset_charge_sign():
    time, values = pfd_waves(gain=1.0, reset=190e-12, offset_current=1e-7)
    figures = blocks.pfd_figures(time, values, 1.8, icp=800e-6)
    assert figures["offset_charge"] == pytest.approx(1e-7 * 10e-9, rel=0.01)


def test_pfd_figures_read_the_skew_at_the_inputs():
    # fb reaches the PFD's input 5 ps after its applied skew, so aligned inputs
    # mean a skew of -5 ps at the pump: down leads and the charge is negative.
    time, values = pfd_waves(gain=1.0, reset=190e-12, input_skew=5e-12)
    figures = blocks.pfd_figures(time, values, 1.8, icp=800e-6)
    assert figures["input_skew"] == pytest.approx(5e-12, abs=0.5e-12)
    assert figures["offset_charge"] == pytest.approx(-800e-6 * 5e-12, abs=0.5e-15)
    assert figures["charges"][-1] == pytest.approx(800e-6 * 95e-12, abs=1e-15)
    assert figures["charges"][0] == pytest.approx(-800e-6 * 105e-12, abs=1e-15)


def test_pfd_figures_leave_out_the_first_pulses_tail():
    # 5 fC of extra down charge in each of the first two cycles, then 5 fC of
    # extra up charge in the first only: neither may reach the aligned column
    for extra in ([-5e-15, -5e-15], [5e-15]):
        time, values = pfd_waves(gain=1.0, reset=190e-12)
        for index, charge in enumerate(extra):
            add_charge(time, values, [index], charge)
        figures = blocks.pfd_figures(time, values, 1.8, icp=800e-6)
        assert abs(figures["offset_charge"]) < 0.05e-15
        assert figures["enable_charge"] == pytest.approx(extra[0], rel=0.02)
    # a settled shift of the last aligned cycles is read
    time, values = pfd_waves(gain=1.0, reset=190e-12)
    add_charge(time, values, range(blocks.PFD_LEAD - blocks.PFD_READ, blocks.PFD_ALIGNED), 4e-15)
    assert blocks.pfd_figures(time, values, 1.8, icp=800e-6)["offset_charge"] == pytest.approx(4e-15, rel=0.02)


def test_pfd_figures_fail_while_the_aligned_charge_moves():
    # 0.5 fC more in each of the last read cycles, against a limit of 0.12 fC
    # at 800 uA; the same at 8 mA passes
    time, values = pfd_waves(gain=1.0, reset=190e-12)
    add_charge(time, values, range(blocks.PFD_LEAD, blocks.PFD_ALIGNED), 0.5e-15)
    with pytest.raises(blocks.BlockError):
        blocks.pfd_figures(time, values, 1.8, icp=800e-6)
    assert blocks.pfd_figures(time, values, 1.8, icp=8e-3)["offset_charge"] == pytest.approx(0.5e-15, rel=0.02)
    # the same shift in the cycles before the read ones moves the other way
    time, values = pfd_waves(gain=1.0, reset=190e-12)
    add_charge(time, values, range(blocks.PFD_LEAD - blocks.PFD_READ, blocks.PFD_LEAD), 0.5e-15)
    with pytest.raises(blocks.BlockError):
        blocks.pfd_figures(time, values, 1.8, icp=800e-6)


def test_pfd_figures_first_pulse_against_a_settled_aligned_one():
    time, values = pfd_waves(gain=1.0, reset=190e-12)
    assert blocks.pfd_figures(time, values, 1.8, icp=800e-6)["enable_charge"] == pytest.approx(0.0, abs=0.02e-15)
    values[(time >= 5e-9) & (time < 6e-9), 5] += 30e-15 / 1e-9
    assert blocks.pfd_figures(time, values, 1.8, icp=800e-6)["enable_charge"] == pytest.approx(30e-15, rel=0.01)


def test_pfd_figures_missing_pulse_fails():
    time, values = pfd_waves(gain=1.1, reset=190e-12)
    values[:, 4] = 0
    with pytest.raises(blocks.BlockError):
        blocks.pfd_figures(time, values, 1.8, icp=800e-6)
    time, values = pfd_waves(gain=1.1, reset=190e-12)
    values[:, 2] = 0
    with pytest.raises(blocks.BlockError):
        blocks.pfd_figures(time, values, 1.8, icp=800e-6)


def test_steady_gain_reads_the_held_skews():
    time, values = pfd_waves(gain=0.9, reset=190e-12, skews=blocks.GAIN_SKEWS)
    assert blocks.steady_gain(time, values, 800e-6, 1.8) == pytest.approx(0.9, rel=0.005)
    # A quarter of each cycle's charge carried into the next: the last held
    # cycles read the steady 0.9 / (1 - 0.25), where two cycles would read 0.9 * 1.25.
    time, values = pfd_waves(gain=0.9, reset=190e-12, skews=blocks.GAIN_SKEWS, memory=0.25)
    steady = 0.9 / 0.75
    assert blocks.steady_gain(time, values, 800e-6, 1.8) == pytest.approx(steady, rel=0.005)
    # the current is the pump's at the trim in use
    assert blocks.steady_gain(time, values, 400e-6, 1.8) == pytest.approx(2 * steady, rel=0.005)


def test_one_run_gives_the_charge_table_and_the_steady_gain():
    # The held skews follow the table's cycles, so the table reads as in a run of its own.
    alone = blocks.pfd_figures(*pfd_waves(gain=1.0, reset=190e-12), 1.8, icp=800e-6)
    time, values = pfd_waves(gain=1.0, reset=190e-12, skews=blocks.GAIN_SKEWS)
    shared = blocks.pfd_figures(time, values, 1.8, icp=800e-6)
    assert shared["charges"] == pytest.approx(alone["charges"], abs=1e-18)
    assert blocks.steady_gain(time, values, 800e-6, 1.8) == pytest.approx(1.0, rel=0.005)


def test_steady_gain_refuses_a_run_without_held_skews():
    time, values = pfd_waves(gain=0.9, reset=190e-12)
    with pytest.raises(blocks.BlockError):
        blocks.steady_gain(time, values, 800e-6, 1.8, skews=blocks.PFD_SKEWS)
    only_late = [0.0] * blocks.PFD_ALIGNED + [10e-12] * blocks.GAIN_HOLD
    time, values = pfd_waves(gain=0.9, reset=190e-12, skews=only_late)
    with pytest.raises(blocks.BlockError):
        blocks.steady_gain(time, values, 800e-6, 1.8, skews=only_late)


SKEWS = [-100e-12, -30e-12, -10e-12, 0.0, 10e-12, 30e-12, 100e-12]


def test_carried_gains_scale_the_held_row_by_the_table_slopes():
    # The middle row's slope is 1, the lower row's half of it and the upper's twice.
    table = [[0.5 * skew + 1e-12 for skew in SKEWS], [skew for skew in SKEWS], [2 * skew - 3e-12 for skew in SKEWS]]
    assert blocks.carried_gains(1.04, SKEWS, table, 1) == pytest.approx([0.52, 1.04, 2.08])
    assert blocks.carried_gains(1.04, SKEWS, table, 2) == pytest.approx([0.26, 0.52, 1.04])
    assert blocks.carried_gains(1.04, SKEWS, table, 0) == pytest.approx([1.04, 2.08, 4.16])


def test_carried_gains_leave_out_the_aligned_and_far_columns():
    table = [[skew for skew in SKEWS]]
    table[0][3] = 5e-12                # aligned column off the line
    table[0][0], table[0][6] = -300e-12, 300e-12
    assert blocks.carried_gains(0.97, SKEWS, table, 0) == pytest.approx([0.97])


def test_carried_gains_refuse_a_bad_row_or_table():
    table = [[skew for skew in SKEWS]]
    with pytest.raises(blocks.BlockError):
        blocks.carried_gains(1.0, SKEWS, table, 1)
    with pytest.raises(blocks.BlockError):
        blocks.carried_gains(1.0, SKEWS, [[-skew for skew in SKEWS]], 0)
    with pytest.raises(blocks.BlockError):
        blocks.carried_gains(1.0, [0.0, 10e-12, 30e-12], [[0.0, 1e-11, 3e-11]], 0)
    with pytest.raises(blocks.BlockError):
        blocks.carried_gains(1.0, SKEWS, [SKEWS[:5]], 0)


def test_steady_gain_without_feedback_edges_fails():
    time, values = pfd_waves(gain=0.9, reset=190e-12, skews=blocks.GAIN_SKEWS)
    values[:, 2] = 0
    with pytest.raises(blocks.BlockError):
        blocks.steady_gain(time, values, 800e-6, 1.8)


# DIVIDER
def test_divider_delay_walks_the_chain():
    # The tank falls at 0.25 ns, d2 60 ps later, clk1g rises 250 ps after d2 and fb 200 ps after clk1g.
    time = np.arange(0, 60e-9, 1e-12)
    tank = np.sin(2 * np.pi * 2e9 * time)
    d2 = np.sin(2 * np.pi * 1e9 * (time + 0.19e-9))
    clock = 1.8 * (np.sin(2 * np.pi * 1e9 * (time - 0.56e-9)) > 0)
    feedback = 1.8 * (np.sin(2 * np.pi * 1e8 * (time - 0.76e-9)) > 0)
    delay = blocks.divider_delay(time, np.column_stack([tank, d2, clock, feedback]), 1.8)
    assert delay == pytest.approx(510e-12, abs=2e-12)
    with pytest.raises(blocks.BlockError):
        blocks.divider_delay(time, np.column_stack([tank, d2, clock, np.zeros_like(time)]), 1.8)


# TOP LEVEL
TOP = [
    "xregulator_dig vref_reg ib_reg_dig vdig vdd vss regulator",
    "xbleed0 vdig vss vss sky130_fd_pr__res_high_po W=1.41 L=6.7 mult=1 m=1",
    "xpfd ref fb pfd_en up upb dn dnb vdig vss pfd",
    "cw_up up vss 10f",
    "cw_vtune vtune vss 0.06p",
    "cw_odd a b 5f",
]


def test_routes_read_in_farads():
    routes = blocks.top_level_routes(TOP)
    assert routes == pytest.approx({"up": 10e-15, "vtune": 60e-15})


def test_routes_match_the_top_level():
    assert blocks.WIRE_VTUNE == pytest.approx(60e-15)
    assert all(blocks.ROUTES[net] > 0 for net in blocks.PFD_OUTPUTS)


def test_vdig_lines_take_the_regulator_and_bleeds_on_ground():
    lines = blocks.vdig_lines(TOP)
    assert lines[0] == "xregulator_dig vref_reg ib_reg_dig vdig vdd 0 regulator"
    assert lines[1].startswith("xbleed0 vdig 0 0 ")
    assert len(lines) == 2


def test_vdig_lines_without_a_regulator_fail():
    with pytest.raises(blocks.BlockError):
        blocks.vdig_lines(TOP[2:])


def test_pfd_deck_presents_the_loop_conditions():
    lines, control = blocks.pfd_deck(15, 0.85, 1.8, 3e-12, None)
    assert any(line.startswith("tran ") for line in control)
    for net in blocks.PFD_OUTPUTS:
        assert f"cw_{net} {net} 0 1e-14" in lines
    assert any(line.startswith("xregulator_dig ") for line in lines)
    assert not any(line.split()[:2] == ["vvdig", "vdig"] for line in lines)
    # ib_reg_dig feeds the regulator, not a diode
    assert not any(line.startswith("xload_ib_reg_dig") for line in lines)
    enable = next(line for line in lines if line.startswith("ven pfd_en"))
    assert enable.startswith("ven pfd_en 0 pwl(0 0 ")


# HELD PUMP BIAS
LEVELS = {"vmid": 0.85, "vcal_lo": 0.6, "vcal_hi": 1.1, "vref_reg": 1.232,
          "icp": 17.6e-6, "ib_amp": 20.1e-6, "ib_reg_dig": 20.1e-6}


def held_log(levels):
    return "\n".join(f"held {node} = {value:.6g}" for node, value in levels.items())


def test_held_levels_read_back():
    assert blocks.held_levels("noise\n" + held_log(LEVELS), 1.8) == pytest.approx(LEVELS)


def test_held_levels_missing_or_implausible_fail():
    with pytest.raises(blocks.BlockError):
        blocks.held_levels(held_log({k: v for k, v in LEVELS.items() if k != "icp"}), 1.8)
    with pytest.raises(blocks.BlockError):
        blocks.held_levels(held_log(LEVELS | {"icp": -17.6e-6}), 1.8)
    with pytest.raises(blocks.BlockError):
        blocks.held_levels(held_log(LEVELS | {"vmid": 0.0}), 1.8)
    # the false point that the bias cell with the pump attached once gave
    with pytest.raises(blocks.BlockError):
        blocks.held_levels(held_log(LEVELS | {"vmid": 2.91, "icp": 3.97e-12}), 1.8)
    with pytest.raises(blocks.BlockError):
        blocks.held_levels(held_log(LEVELS | {"vcal_hi": 1.75}), 1.71)


def test_held_sources_push_the_sensed_current_into_the_pump():
    lines = blocks.pump_bias_lines(1.8, True, LEVELS)
    assert "iheld_icp 0 icp 1.76e-05" in lines
    assert "vheld_vmid vmid 0 0.85" in lines
    assert not any(line.startswith(("xbias", "xbandgap")) for line in lines)
    cells = blocks.pump_bias_lines(1.8, True)
    assert "vsense_icp icp_cell icp 0" in cells
    xbias = next(line for line in cells if line.startswith("xbias")).split()
    assert "icp_cell" in xbias and "icp" not in xbias


ALONE = {"vvar0": 0.64, "vvar1": 0.83, "vvar2": 1.07, "vmid": 0.85, "vcal_lo": 0.6, "vcal_hi": 1.1,
         "vref_reg": 1.232}


def fake_runs(monkeypatch, held):
    runs = []

    def run(name, body, folder=None):
        runs.append((name, body))
        if name.endswith("_bias"):
            return "\n".join(f"{node} = {value}" for node, value in ALONE.items())
        return held_log(held)

    monkeypatch.setattr(blocks.spice, "run", run)
    return runs


def test_alike_decks_share_an_operating_point(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, LEVELS)
    solved = {}
    netlist = blocks.pump_bias_lines(1.8, True)
    first = blocks.solve_pump_bias(str(tmp_path), "low", netlist, 1.8, solved)
    again = blocks.solve_pump_bias(str(tmp_path), "again", list(netlist), 1.8, solved)
    assert [name for name, _ in runs] == ["low_bias", "low_op"] and first == again == LEVELS
    blocks.solve_pump_bias(str(tmp_path), "high", netlist + ["vtune vtune 0 1.1"], 1.8, solved)
    assert [name for name, _ in runs] == ["low_bias", "low_op", "high_op"]


def test_solve_starts_from_the_bias_cells_own_levels(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, LEVELS)
    blocks.solve_pump_bias(str(tmp_path), "low", blocks.pump_bias_lines(1.8, True), 1.8)
    body = runs[-1][1]
    assert ".nodeset v(vmid)=0.85 v(vcal_lo)=0.6 v(vcal_hi)=1.1 v(vref_reg)=1.232" in body.splitlines()
    assert body.index(".nodeset") < body.index("\ntran 1p 1p")


def test_levels_come_from_the_transient_starting_point(monkeypatch, tmp_path):
    # the deck's .ic holds vtune in a transient's operating point, not in a bare op
    runs = fake_runs(monkeypatch, LEVELS)
    netlist = blocks.pump_bias_lines(1.8, True) + ["xregulator_dig a b vdig vdd 0 regulator", ".ic v(vtune)=1.06"]
    blocks.solve_pump_bias(str(tmp_path), "high", netlist, 1.8)
    lines = runs[-1][1].splitlines()
    assert "tran 1p 1p" in lines and "op" not in lines
    assert "v(vdig)" not in runs[-1][1]
    assert "let held_vref_reg = v(vref_reg)[0]" in lines
    assert "let held_icp = i(vsense_icp)[0]" in lines
    assert lines.index(".ic v(vtune)=1.06") < lines.index(".control")


def test_solve_rejects_a_point_away_from_the_bias_cells_levels(monkeypatch, tmp_path):
    # in range, but vcal_lo 50 mV below where the cells alone put it, then 50 mV above
    for shift in (-0.05, 0.05):
        fake_runs(monkeypatch, LEVELS | {"vcal_lo": 0.6 + shift})
        with pytest.raises(blocks.BlockError, match="false operating point"):
            blocks.solve_pump_bias(str(tmp_path), "low", blocks.pump_bias_lines(1.8, True), 1.8)
    # the regulator's reference on a second solution, as at ss and -40 C
    fake_runs(monkeypatch, LEVELS | {"vref_reg": 1.001})
    with pytest.raises(blocks.BlockError, match="false operating point"):
        blocks.solve_pump_bias(str(tmp_path), "low", blocks.pump_bias_lines(1.8, True), 1.8)
    fake_runs(monkeypatch, LEVELS | {"vcal_lo": 0.605})
    assert blocks.solve_pump_bias(str(tmp_path), "low", blocks.pump_bias_lines(1.8, True), 1.8)["vcal_lo"] == 0.605


# TOP LEVEL SUPPLIES
def top_level(monkeypatch, tmp_path, text):
    (tmp_path / "netlist").mkdir(exist_ok=True)
    (tmp_path / "netlist" / "pll.spice").write_text(text)
    monkeypatch.setattr(blocks.spice, "ROOT", str(tmp_path))


def test_supplies_read_from_each_instance(monkeypatch, tmp_path):
    # the two cells on different rails, in both orders
    top_level(monkeypatch, tmp_path, "xrefbuf a b vdig vss refbuf\nxpfd r f e u ub d db vdd vss pfd\n")
    assert blocks.phase_path_supply(1.71) == ("vdig", blocks.VDIG)
    assert blocks.pfd_supply(1.71) == ("vdd", 1.71)
    top_level(monkeypatch, tmp_path, "XPFD r f e u ub d db vdig vss pfd\nxrefbuf a b vdd vss refbuf\n")
    assert blocks.phase_path_supply(1.89) == ("vdd", 1.89)
    assert blocks.pfd_supply(1.89) == ("vdig", blocks.VDIG)


def test_missing_or_garbled_instance_fails(monkeypatch, tmp_path):
    top_level(monkeypatch, tmp_path, "xpfd r f e u ub d db vdig vss pfd\n")
    with pytest.raises(blocks.BlockError, match="no xrefbuf"):
        blocks.phase_path_supply(1.8)
    top_level(monkeypatch, tmp_path, "xrefbuf a b vdig refbuf\nxpfd r f e u ub d db vdig vss pfd\n")
    with pytest.raises(blocks.BlockError, match="unexpected xrefbuf"):
        blocks.phase_path_supply(1.8)


def test_admittance_deck_runs_the_core_at_the_code():
    body, _ = blocks.vtune_admittance_deck(5, 37, 0.6, 1.8, {node: 0.85 for node in blocks.BIAS_NODES})
    lines = body.splitlines()
    # code 37 = 100101, band 5 = 101
    high = {line.split()[0] for line in lines if line.startswith("v") and line.split()[-1] == "1.8"}
    assert {"vcode0", "vcode2", "vcode5", "vband0", "vband2"} <= high
    assert not {"vcode1", "vcode3", "vcode4", "vband1"} & high
