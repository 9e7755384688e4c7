#!/usr/bin/env python3
import concurrent.futures
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from holm import measure, pump, spice

TRIM = 15
PERIOD = 10e-9
EDGE = 100e-12
FIRST_EDGE = 42e-9           # 40 ns of start, as the loop bench gives its pump
ENABLE_AT = 20e-9
VDIG = 1.50
VMID = 0.85
STATIC_POINTS = [0.40, 0.625, 0.85, 1.075, 1.30]
STATIC_CYCLES = 4            # the last two are read
GAIN_SKEWS = [0, 0, 0, 0, 100, 100, 50, 50, 20, 20, -20, -20, -50, -50, -100, -100, 0, 0]
GAIN_START = 2               # the first two cycles carry the first pulse's tail
STEP = 1e-12
WORKERS = 2

# Bias and regulator cells at the corner; vdig comes from the regulator cell
# with the top level's bleed resistors, as in the loop.
SUPPLY = """xbandgap vbg iptat_bg vdd 0 bandgap
xbias vbg iptat_bg target3 target2 target1 target0 ref_fast icp ib_amp ib_div2 ib_c2c ib_out ib_det
+ ib_comp ib_reg iwin iptat vmid vcal_lo vcal_hi vref_reg vvar2 vvar1 vvar0 ib_reg_dig vdd 0 bias
vref_fast ref_fast 0 0
vtarget3 target3 0 0
vtarget2 target2 0 {vdd}
vtarget1 target1 0 0
vtarget0 target0 0 0
.subckt diode_load in
xn in in 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
xl_div2 ib_div2 diode_load
xl_c2c ib_c2c diode_load
xl_out ib_out diode_load
xl_det ib_det diode_load
xl_comp ib_comp diode_load
xl_reg ib_reg diode_load
xl_win iwin diode_load
xl_ptat iptat diode_load
xregulator_dig vref_reg ib_reg_dig vdig vdd 0 regulator
xbleed0 vdig 0 0 sky130_fd_pr__res_high_po W=1.41 L=6.7 mult=1 m=1
xbleed1 vdig 0 0 sky130_fd_pr__res_high_po W=1.41 L=6.7 mult=1 m=1
xbleed2 vdig 0 0 sky130_fd_pr__res_high_po W=1.41 L=6.7 mult=1 m=1
"""


class BenchError(RuntimeError):
    pass


def trim_lines(vdd):
    return [f"vtrim{index} trim{index} 0 {vdd * ((TRIM >> index) & 1)}" for index in range(5)]


def edge_pwl(skews, level):
    """One rising edge a period from FIRST_EDGE plus the period's skew, 100 ps edges."""
    points = ["0 0"]
    for index, skew in enumerate(list(skews) + [0]):
        rise = FIRST_EDGE + index * PERIOD + skew
        fall = rise + PERIOD / 2
        points += [f"{rise:.6g} 0", f"{rise + EDGE:.6g} {level}", f"{fall:.6g} {level}", f"{fall + EDGE:.6g} 0"]
    return " ".join(points)


def loop_deck(vdd, vtune, skews):
    """Reference and feedback buffers, PFD and pump into a source on vtune.

    The pump has its own supply source, so that its power is read alone.
    """
    stop = FIRST_EDGE + len(skews) * PERIOD
    lines = [f"vdd vdd 0 {vdd}", f"vddcp vddcp 0 {vdd}", SUPPLY.format(vdd=vdd)]
    lines += trim_lines(vdd)
    lines += [
        f"vref ref_source 0 pwl({edge_pwl([0] * len(skews), VDIG)})",
        f"vfb fb_source 0 pwl({edge_pwl([1e-12 * skew for skew in skews], VDIG)})",
        "rref ref_source ref_in 50",
        "rfb fb_source fb_div 50",
        "xrefbuf ref_in ref vdig 0 refbuf",
        "xfbbuf fb_div fb vdig 0 refbuf",
        "cw_ref ref 0 20f",
        "cw_fb_div fb_div 0 30f",
        "cw_fb fb 0 20f",
        # the PFD is held in reset through the operating point and enabled
        # 20 ns before the first edge, as the logic does; enabled from the
        # start, the operating point left vdig at 1.29 V
        f"vpfd_en pfd_en 0 pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + EDGE:.6g} {VDIG})",
        "vhold1 hold1 0 0", "vhold0 hold0 0 0",
        "xpfd ref fb pfd_en up upb dn dnb vdig 0 pfd",
        "cw_up up 0 10f", "cw_upb upb 0 10f", "cw_dn dn 0 10f", "cw_dnb dnb 0 10f",
        "xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 hold1 hold0 vmid vcal_lo vcal_hi icp ib_amp vtune vddcp 0 cp",
        "cw_vtune vtune 0 60f",
        f"vtune tune_source 0 {vtune}",
        "vmeasure tune_source vtune 0",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"tran {STEP} {stop:.6g} 0 10p",
        "let into_vtune = -i(vmeasure)",
        "let pump_supply = -i(vddcp)",
        "wrdata waves v(ref) v(fb) v(up) v(dn) into_vtune pump_supply",
        ".endc",
    ]
    return "\n".join(lines)


def dc_deck(vdd):
    """The pump at trim 15 held pumping up, down and idle over the window."""
    lines = [f"vdd vdd 0 {vdd}", f"vddcp vddcp 0 {vdd}", SUPPLY.format(vdd=vdd)]
    lines += trim_lines(vdd)
    lines += [
        f"vup up 0 0", f"vupb upb 0 {VDIG}", "vdn dn 0 0", f"vdnb dnb 0 {VDIG}",
        "vhold1 hold1 0 0", "vhold0 hold0 0 0",
        "xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 hold1 hold0 vmid vcal_lo vcal_hi icp ib_amp vtune vddcp 0 cp",
        f"vtune vtune 0 {VMID}",
        ".control",
        "set num_threads=1",
        f"alter vup dc={VDIG}", "alter vupb dc=0",
        "dc vtune 0.4 1.3 0.05",
        "let up_current = i(vtune)",
        "alter vup dc=0", f"alter vupb dc={VDIG}", f"alter vdn dc={VDIG}", "alter vdnb dc=0",
        "dc vtune 0.4 1.3 0.05",
        "let down_current = -i(vtune)",
        "alter vdn dc=0", f"alter vdnb dc={VDIG}",
        "dc vtune 0.4 1.3 0.05",
        "let idle_current = i(vtune)",
        "wrdata waves dc1.up_current dc2.down_current idle_current",
        ".endc",
    ]
    return "\n".join(lines)


def simulate(job):
    name, body = job
    folder = os.path.join(spice.run_folder(), name)
    os.makedirs(folder, exist_ok=True)
    spice.run(name, body, folder=folder)
    return spice.read_table(os.path.join(folder, "waves"))


def reference_edges(time, ref, count):
    edges = measure.crossings(time, ref, VDIG / 2, "rise")
    edges = edges[edges > FIRST_EDGE - 1e-9]
    if edges.size < count:
        raise BenchError(f"{edges.size} reference edges at the PFD, {count} needed")
    return edges[:count]


def read_loop(table, skews):
    """Charge into vtune, up and dn widths and pump supply current for each cycle."""
    time, values = table
    edges = reference_edges(time, values[:, 0], len(skews))
    starts = edges - 3e-9
    charges = pump.cycle_charges(time, values[:, 4], starts, PERIOD)
    supply = pump.cycle_charges(time, values[:, 5], starts, PERIOD) / PERIOD
    # a cycle's pulses start within 300 ps after its reference edge at a skew of +-100 ps
    up = pump.pulse_widths(time, values[:, 2], VDIG / 2, edges - 150e-12, 900e-12)
    down = pump.pulse_widths(time, values[:, 3], VDIG / 2, edges - 150e-12, 900e-12)
    return charges, up, down, supply


def gain_cycles(skews, start=GAIN_START):
    """Aligned and skewed cycles for the charge gain, each the second of its skew.

    Cycles before START are left out, because the first pulse after the
    operating point meets the unit nodes at their idle levels and its tail
    still reaches the next cycle's window.
    """
    skews = np.asarray(skews, dtype=float)
    second = pump.settled_cycles(skews, start)
    aligned = second & (skews == 0)
    skewed = second & (skews != 0)
    if not np.any(aligned[: skews.size // 2]) or not np.any(aligned[skews.size // 2:]):
        raise BenchError("the gain run needs settled aligned cycles before and after the skews")
    return aligned, skewed


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    jobs = [("dc", dc_deck(vdd)), ("gain", loop_deck(vdd, VMID, GAIN_SKEWS))]
    jobs += [(f"static_{index}", loop_deck(vdd, level, [0] * STATIC_CYCLES))
             for index, level in enumerate(STATIC_POINTS)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        tables = dict(zip([name for name, _ in jobs], pool.map(simulate, jobs)))

    # DC currents; Icp is the mean of up and down at vmid in this run
    sweep, currents = tables["dc"]
    up_dc, down_dc, idle = currents[:, 0], currents[:, 1], currents[:, 2]
    if np.any(up_dc <= 0) or np.any(down_dc <= 0):
        raise BenchError("the pump does not source and sink over the whole window")
    icp = 0.5 * float(np.interp(VMID, sweep, up_dc) + np.interp(VMID, sweep, down_dc))
    mismatch = (up_dc - down_dc) / (0.5 * (up_dc + down_dc))

    # static offset at each vtune point
    offsets = []
    for index, level in enumerate(STATIC_POINTS):
        charges, up, down, _ = read_loop(tables[f"static_{index}"], [0] * STATIC_CYCLES)
        offsets.append(pump.offset_ps(np.mean(charges[-2:]), icp))
        print(f"static_offset_{int(round(level * 1000)):04d}mv_ps = {offsets[-1]:.4f}")

    # charge gain at vmid from the second cycle of each skew
    skews = np.array(GAIN_SKEWS, dtype=float) * 1e-12
    charges, up, down, supply = read_loop(tables["gain"], GAIN_SKEWS)
    aligned, skewed = gain_cycles(skews)
    gains = pump.charge_gains(skews[skewed], charges[skewed], float(np.mean(charges[aligned])), icp)
    for skew, gain in zip(skews[skewed], gains):
        print(f"charge_gain_{'p' if skew > 0 else 'm'}{abs(round(skew * 1e12)):03d}ps = {gain:.5f}")
    width_error = (up - down)[skewed] - skews[skewed]

    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"mismatch_pct = {100 * pump.worst(mismatch):.4f}")
    print(f"leak_na = {1e9 * float(np.max(np.abs(idle))):.4f}")
    print(f"static_offset_ps = {abs(pump.worst(offsets)):.4f}")
    print(f"static_offset_signed_ps = {pump.worst(offsets):.4f}")
    print(f"charge_gain_min = {float(np.min(gains)):.5f}")
    print(f"charge_gain_max = {float(np.max(gains)):.5f}")
    print(f"reset_ps = {1e12 * float(np.mean(0.5 * (up[aligned] + down[aligned]))):.3f}")
    print(f"width_skew_error_ps = {1e12 * pump.worst(width_error):.3f}")
    print(f"power_mw = {1e3 * vdd * float(np.mean(supply[aligned])):.4f}")


if __name__ == "__main__":
    main()
