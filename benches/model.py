#!/usr/bin/env python3
import concurrent.futures
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import traceback

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from holm import blocks, measure, model, spice  # noqa: E402

ROOT = spice.ROOT
PERIOD = 10e-9
STEP = 100e-12
CYCLES = 40
REF_DELAY = 2e-9
SETTLE_PERIODS = 2          # bias and pump settle with the PFD held off
FIRST_EDGE = REF_DELAY + 50e-12 + SETTLE_PERIODS * PERIOD
ENABLE = FIRST_EDGE - PERIOD / 2
# A 50 ps step moved the PFD's decisions by up to 8 ps from cycle to cycle
# against the edges read at its inputs, and left the late and early starts
# 19 ps apart at the upper lock point where 10 ps steps leave them 7 ps apart.
MAX_STEP = 10e-12
WIRE_VTUNE = blocks.WIRE_VTUNE
WIRE_REF = blocks.WIRE_REF
WIRE_FB = blocks.WIRE_FB
WORKERS = 2
DESIGN_CROSSOVER = 2.27e6    # the filter's centre over the band-edge lock points, where the loop gain is printed
COLD_LOCK = os.path.join(ROOT, "benches", "logic", "cold_lock.py")


# LOCK POINTS
def edge_lock_points(p):
    try:
        return model.edge_lock_points(p)
    except model.ParameterError as error:
        raise SystemExit(str(error))


def at_lock_point(p, point):
    """The parameters at the point: the lock band's curve moved to meet N times fref there, and the logic's trim."""
    return model.calibrated_lock_point(p, point["vtune"])


def curvature(p, band, vtune, span=0.05):
    """Second-order coefficient of the band's curve about VTUNE (Hz/V^2)."""
    low, mid, high = (model.vco_frequency(p, band, vtune + d) for d in (-span, 0, span))
    return (high - 2 * mid + low) / (2 * span ** 2)


# SETTLING RUN
def settling_deck(p, point, advance_ps, vdd, levels, cycles=CYCLES):
    """(netlist lines, control lines) of a settling run; LEVELS holds the pump's bias, None for the cells."""
    first_edge, enable = FIRST_EDGE, ENABLE
    stop = first_edge + (cycles + 0.6) * PERIOD
    supply, level = blocks.phase_path_supply(vdd)
    pfd_node, pfd_level = blocks.pfd_supply(vdd)
    rails = blocks.phase_supply_lines(vdd)
    lines = [f".include {os.path.join(ROOT, 'benches', 'behavioural', 'settling.spice')}",
             f"vdd vdd 0 {vdd}"] + blocks.pump_bias_lines(vdd, bool(rails), levels) + rails
    lines += blocks._bits("trim", p.trim, 5, vdd)
    lines += [
        "vhold1 hold1 0 0",
        "vhold0 hold0 0 0",
        f"vref ref_source 0 pulse(0 {level} {REF_DELAY} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})",
        "rref ref_source ref_in 50",
        f"xrefbuf ref_in ref {supply} 0 refbuf",
        # fb leaves through the feedback buffer, as in the top level after div10
        f"xoscillator vtune fb_source {supply} 0 settle_oscillator vlock={point['vtune']:.6f} kvco={point['kvco']:.6g}"
        f" curvature={curvature(p, p.band, point['vtune']):.6g} cvar={p.c_var:.6g} first_edge={first_edge:.6g}"
        f" period={PERIOD} nfref={p.n * p.fref:.6g}",
        "rfb fb_source fb_in 50",
        f"xfbbuf fb_in fb {supply} 0 refbuf",
        f"cw_ref ref 0 {WIRE_REF:.6g}",
        f"cw_fb fb 0 {WIRE_FB:.6g}",
        f"vpfd_en pfd_en_drive 0 pwl(0 0 {enable:.6g} 0 {enable + 100e-12:.6g} {pfd_level})",
        "rpfd_en pfd_en_drive pfd_en 1k",
        f"xpfd ref fb pfd_en up upb dn dnb {pfd_node} 0 pfd",
    ] + blocks.pfd_output_loads() + [
        "xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 hold1 hold0 vmid vcal_lo vcal_hi icp ib_amp vtune vdd 0 cp",
        "xfilter vtune 0 filter",
        f"cw_vtune vtune 0 {WIRE_VTUNE:.6g}",
        f".ic v(vtune)={point['vtune']:.6f} v(xfilter.zero)={point['vtune']:.6f} v(xoscillator.advance)={advance_ps:.3f}",
        ".option method=trap",
    ]
    return lines, [
        ".control",
        "set num_threads=1",
        # only what is read is kept; the solution does not change
        "save v(ref) v(fb) v(vtune) v(pfd_en) v(xoscillator.advance)",
        f"tran 1p {stop:.6g} 0 {MAX_STEP}",
        "wrdata waves v(ref) v(fb) v(vtune) v(pfd_en) v(xoscillator.advance)",
        ".endc",
    ]



def simulate(job):
    name, body, folder = job
    os.makedirs(folder, exist_ok=True)
    spice.run(name, body, folder=folder)
    return spice.read_table(os.path.join(folder, "waves"))


def alignment(body, vdd, folder):
    """Phase error with the PFD held off and no advance: the paths' own skew, which the start must include."""
    enable = ENABLE
    time, values = simulate(("align", body, os.path.join(folder, "align")))
    half = blocks.phase_path_supply(vdd)[1] / 2
    reference = measure.crossings(time, values[:, 0], half, "rise")
    feedback = measure.crossings(time, values[:, 1], half, "rise")
    errors = measure.phase_errors(reference[reference < enable], feedback, PERIOD)
    if errors.size < 2 or np.isnan(errors[-1]):
        raise SystemExit("no edge pair in the alignment run")
    return float(errors[-1])


def settling_errors(time, values, vdd, enable):
    half = blocks.phase_path_supply(vdd)[1] / 2
    reference = measure.crossings(time, values[:, 0], half, "rise")
    feedback = measure.crossings(time, values[:, 1], half, "rise")
    reference = reference[reference > enable]
    errors = measure.phase_errors(reference, feedback, PERIOD)
    if errors.size < CYCLES + 1 or np.isnan(errors[:CYCLES + 1]).any():
        raise SystemExit("feedback edges lost track of the reference in the settling run")
    vtune = np.interp(reference[:CYCLES + 1], time, values[:, 2])
    return errors[:CYCLES + 1], vtune


# LOCK DETECTOR
# The run's reference edges and the Johnson phases of its divided phase are
# replayed through the logic in Icarus. Band, code and trim are forced, so the
# sequencer goes from its wait straight to pfd_en, which is placed at the
# run's own enable.
REPLAY_TOP = """`timescale 1ns / 1ps
module replay;
    logic [20:0] din;
    logic [31:0] dout;
    integer file, edges;
    real at;
    logic [20:0] value;

    pll_logic logic_top (.din(din), .dout(dout));

    initial begin
        din = 21'd0;
        edges = 0;
        file = $fopen("events.txt", "r");
        while ($fscanf(file, "%f %h\\n", at, value) == 2) begin
            #(at - $realtime);
            din = value;
        end
        $finish;
    end

    always @(posedge din[20]) begin
        #1;
        $display("edge %0d pfd_en %0b lock %0b", edges, dout[31], dout[9]);
        edges = edges + 1;
    end
endmodule
"""
CLOCK, RESET, WRITE = 1 << 20, 1 << 19, 1 << 11
FORCED = 0b11101            # enable, force_band, force_code, force_trim


def johnson_bits(step):
    """phase[4:0] after the STEP-th 1 GHz edge counted from an fb rise."""
    k = step % 10
    bits = [(i <= k) if k < 5 else (i >= k - 4) for i in range(5)]
    return sum(1 << (14 + i) for i, bit in enumerate(bits) if bit)


def replay_events(time, values, vdd, first_edge, preamble):
    """(time in ns, din) of the whole replay: PREAMBLE ideal reference periods, then the run."""
    shift = (preamble + 1) * PERIOD
    reference = measure.crossings(time, values[:, 0], blocks.phase_path_supply(vdd)[1] / 2, "rise")
    ideal = reference[0] - PERIOD * np.arange(preamble, 0, -1)
    rises = np.concatenate([ideal, reference])
    advance = values[:, 4]
    divided = (time + 1e-12 * advance - first_edge) / PERIOD
    start = (rises[0] - PERIOD / 2 + 1e-12 * advance[0] - first_edge) / PERIOD
    first_step = math.ceil(10 * start)
    last_step = math.floor(10 * divided[-1])
    steps = np.arange(first_step, last_step + 1)
    before = steps / 10 < divided[0]
    johnson = np.where(before, steps / 10 * PERIOD + first_edge - 1e-12 * advance[0],
                       np.interp(steps / 10, divided, time))
    events = [(rise, "clock", 1) for rise in rises] + [(rise + PERIOD / 2, "clock", 0) for rise in rises]
    events += [(at, "phase", step) for at, step in zip(johnson, steps)]
    events += [(rises[1] + PERIOD / 2, "reset", 1), (rises[4] + PERIOD / 2, "write", 1),
               (rises[5] + PERIOD / 2, "write", 0)]
    events.sort(key=lambda event: event[0])
    state = {"clock": 0, "reset": 0, "write": 0, "phase": johnson_bits(first_step - 1)}
    lines = []
    for at, kind, level in events:
        state[kind] = johnson_bits(level) if kind == "phase" else level
        din = (CLOCK if state["clock"] else 0) | (RESET if state["reset"] else 0) | state["phase"]
        if state["write"]:
            din |= WRITE | FORCED
        lines.append(f"{(at + shift) * 1e9:.4f} {din:06x}")
    return "\n".join(lines) + "\n"


def replay(folder, events):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "replay.sv"), "w") as handle:
        handle.write(REPLAY_TOP)
    with open(os.path.join(folder, "events.txt"), "w") as handle:
        handle.write(events)
    sources = sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl"))
                     if name.endswith(".sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "replay", "-o", "replay.vvp", "replay.sv"] + sources,
                   cwd=folder, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", "replay.vvp"], cwd=folder, check=True, capture_output=True, text=True)
    table = [tuple(int(x) for x in found) for found in
             re.findall(r"^edge (\d+) pfd_en (\d) lock (\d)", result.stdout, re.M)]
    if not table:
        raise RuntimeError(f"the replay printed no edges: {result.stdout[-300:]}")
    return table


def lock_by_cycle(folder, time, values, vdd, first_edge):
    """The first compared cycle at which lock is asserted, or None within the run."""
    trial = replay(os.path.join(folder, "trial"), replay_events(time, values, vdd, first_edge, 200))
    enabled = [edge for edge, pfd_en, _ in trial if pfd_en]
    if not enabled:
        raise RuntimeError("the logic never enabled the PFD in the replay")
    # pfd_en must follow the run's reference edge before its own enable, the second edge of the run.
    preamble = enabled[0] - 1
    table = replay(folder, replay_events(time, values, vdd, first_edge, preamble))
    first_compared = preamble + SETTLE_PERIODS
    if not table[first_compared - 1][1]:
        raise RuntimeError("pfd_en is not asserted where the run enabled the PFD")
    locked = [edge - first_compared for edge, _, lock in table if lock and edge >= first_compared]
    return locked[0] if locked else None


# PARAMETER FILES
# Every copy names the bench, its run folder and the tree it ran from. The
# parameter files are left out of the tree's state, because make parameters
# removes them before it runs.
GENERATOR = "python3 benches/model.py, bench model of signoff/pll.toml"
WRITTEN_BY = "HOLM_WRITE_PARAMETERS=1 signoff sim signoff/pll.toml model --corner {corner} (make parameters)"


def tree_state(root=ROOT):
    """The commit checked out at ROOT, and whether any file but the parameter files differs from it."""
    def git(*arguments):
        try:
            result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise RuntimeError(f"git {arguments[0]} could not run: {error}") from error
        if result.returncode != 0:
            raise RuntimeError(f"git {arguments[0]} failed: {result.stderr.strip()}")
        return result.stdout

    commit = git("rev-parse", "--verify", "HEAD").strip()
    if not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise RuntimeError(f"git gave no commit: {commit!r}")
    changes = git("status", "--porcelain", "--", ".", ":(exclude)holm/parameters")
    return commit, bool(changes.strip())


def write_parameters(p, path, folder, commit, dirty, written=False):
    """PATH from P, with the generator, the run folder and the tree; WRITTEN names the make target."""
    corner = p.corner
    p.source = f"block benches of holm/blocks.py at {corner}, fitted by holm.blocks.measure_parameters"
    p.generator = GENERATOR + (", run as " + WRITTEN_BY.format(corner=corner) if written else "")
    p.run = os.path.relpath(folder, ROOT) if os.path.abspath(folder).startswith(ROOT + os.sep) else folder
    p.commit, p.dirty = commit, dirty
    p.check()
    p.dump(path)
    if model.Parameters.load(path) != p:
        raise RuntimeError(f"{path} does not read back as written")


# OTHER FIGURES
def cold_lock(parameters_path):
    result = subprocess.run([sys.executable, COLD_LOCK, parameters_path], capture_output=True, text=True,
                            cwd=ROOT, timeout=1800)
    found = re.findall(r"^cold_lock_us\s*=\s*(\S+)", result.stdout, re.M)
    if result.returncode != 0 or not found:
        raise RuntimeError(f"cold lock failed ({result.returncode}): {result.stdout[-400:]} {result.stderr[-400:]}")
    return float(found[-1])


def helper_figures(name, p, folder, corner):
    """Every figure of holm.noise or holm.spurs; raises when they cannot be measured."""
    module = __import__(f"holm.{name}", fromlist=["figures"])
    figures = module.figures(p, os.path.join(folder, name), corner)
    if not figures:
        raise RuntimeError(f"holm.{name} returned no figures")
    for key, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuntimeError(f"holm.{name} gave {key} = {value!r}")
    return figures


def main():
    write = "--write-parameters" in sys.argv[1:] or os.environ.get("HOLM_WRITE_PARAMETERS") == "1"
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.run_folder()
    failures = []

    # BLOCKS
    # The tree is read before the blocks run, because the files are written from it.
    commit, dirty = tree_state()
    p = blocks.measure_parameters(os.path.join(folder, "blocks"), corner["name"], workers=WORKERS)
    p.c2 += WIRE_VTUNE
    parameters_path = os.path.join(folder, "parameters.json")
    write_parameters(p, parameters_path, folder, commit, dirty, write)
    if write:
        write_parameters(p, os.path.join(ROOT, "holm", "parameters", f"{corner['name']}.json"), folder, commit,
                         dirty, write)

    print(f"band = {p.band}")
    print(f"vtune_lock_v = {p.vlock:.4f}")
    print(f"kvco_mhz_v = {p.kvco / 1e6:.2f}")
    print(f"kvco_secant_mhz_v = {p.kvco_secant / 1e6:.2f}")
    print(f"trim = {p.trim}")
    print(f"icp_ua = {p.icp * 1e6:.2f}")
    print(f"pump_mismatch_pct = {100 * p.mismatch:.3f}")
    print(f"pump_window_mismatch_pct = {100 * p.window_mismatch:.3f}")
    print(f"pump_leakage_na = {p.leakage * 1e9:.4f}")
    print(f"reset_delay_ps = {p.reset_delay * 1e12:.1f}")
    print(f"pfd_gain = {p.pfd_gain:.4f}")
    print(f"pump_charge_gain = {p.charge_gain:.4f}")
    print(f"offset_charge_fc = {p.offset_charge * 1e15:.3f}")
    for vtune, row in zip(p.charge_vtunes, p.charge_table):
        tag = f"{1000 * vtune:.0f}mv"
        charges = {skew: p.icp * per_icp for skew, per_icp in zip(p.charge_skews, row)}
        print(f"pump_offset_{tag}_fc = {charges[0.0] * 1e15:.3f}")
        print(f"pump_offset_{tag}_ps = {-charges[0.0] / (p.icp * model.pump_gain(p, vtune)) * 1e12:.3f}")
        for skew in p.charge_skews:
            if skew != 0:
                ratio = (charges[skew] - charges[0.0]) / (p.icp * skew)
                sign = "p" if skew > 0 else "m"
                print(f"pump_charge_ratio_{tag}_{sign}{abs(skew) * 1e12:.0f}ps = {ratio:.4f}")
    for vtune, gain in zip(p.charge_vtunes, p.charge_gains):
        print(f"pump_held_gain_{1000 * vtune:.0f}mv = {gain:.4f}")
    print(f"r1_kohm = {p.r1 / 1e3:.4f}")
    print(f"c1_pf = {p.c1 * 1e12:.3f}")
    print(f"c2_pf = {p.c2 * 1e12:.3f}")
    print(f"tail_code = {p.tail_code}")
    print(f"vtune_cap_pf = {p.c_var * 1e12:.3f}")
    print(f"pump_cap_pf = {p.c_pump * 1e12:.3f}")
    print(f"divider_delay_ps = {p.divider_delay * 1e12:.1f}")

    # LINEAR LOOP
    points = edge_lock_points(p)
    crossover, margin = model.bandwidth_and_margin(p)
    print(f"bandwidth_vlock_mhz = {crossover / 1e6:.4f}")
    print(f"phase_margin_vlock_deg = {margin:.2f}")
    edges = []
    for point in points:
        here = at_lock_point(p, point)
        crossover_here, margin_here = model.bandwidth_and_margin(here)
        edges.append((crossover_here, margin_here))
        estimate = model.lock_gain_estimate(model.vco_frequency(here, p.band, p.vcal_lo),
                                            model.vco_frequency(here, p.band, p.vcal_hi), p.vcal_hi - p.vcal_lo,
                                            p.n * p.fref)
        print(f"kvco_{point['name']}_edge_mhz_v = {point['kvco'] / 1e6:.2f}")
        print(f"kvco_estimate_{point['name']}_edge_mhz_v = {estimate / 1e6:.2f}")
        print(f"vtune_{point['name']}_edge_v = {point['vtune']:.4f}")
        print(f"trim_{point['name']}_edge = {here.trim}")
        print(f"icp_{point['name']}_edge_ua = {here.icp * 1e6:.2f}")
        print(f"vtune_cap_{point['name']}_edge_pf = {here.c_var * 1e12:.3f}")
        print(f"pump_cap_{point['name']}_edge_pf = {here.c_pump * 1e12:.3f}")
        print(f"c2_total_{point['name']}_edge_pf = {here.c_total() * 1e12:.3f}")
        print(f"pump_charge_gain_{point['name']}_edge = {here.charge_gain:.4f}")
        print(f"bandwidth_{point['name']}_edge_mhz = {crossover_here / 1e6:.4f}")
        print(f"phase_margin_{point['name']}_edge_deg = {margin_here:.2f}")
        gain = abs(model.open_loop(here, DESIGN_CROSSOVER))
        print(f"loop_gain_{point['name']}_edge_pct = {100 * (gain - 1):+.2f}")
    # every lock point's figure is printed under the row's name, so that each is judged
    for crossover_here, margin_here in edges:
        print(f"bandwidth_mhz = {crossover_here / 1e6:.4f}")
        print(f"phase_margin_deg = {margin_here:.2f}")

    # SETTLING RUN
    # Each lock point runs at the trim that the logic picks there, with the
    # pump's bias held at that point's operating point, which both starts share.
    solved = {}
    calibrated = {point["name"]: at_lock_point(p, point) for point in points}
    levels = {point["name"]: blocks.solve_pump_bias(folder, f"settle_{point['name']}",
                                                    settling_deck(calibrated[point["name"]], point, 0.0, vdd, None)[0],
                                                    vdd, solved)
              for point in points}

    def deck(point, advance_ps, cycles=CYCLES):
        return blocks.deck_text(settling_deck(calibrated[point["name"]], point, advance_ps, vdd, levels[point["name"]],
                                              cycles))

    skew = alignment(deck(points[0], 0.0, cycles=-1), vdd, folder)
    print(f"settle_path_skew_ps = {skew * 1e12:.2f}")
    jobs, cases = [], []
    for point in points:
        for sign, label in ((1, "late"), (-1, "early")):
            name = f"settle_{point['name']}_{label}"
            jobs.append((name, deck(point, (skew - sign * STEP) * 1e12), os.path.join(folder, name)))
            cases.append((point, sign, label, ENABLE))
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(simulate, jobs))
    record = {"corner": corner["name"], "parameters": parameters_path, "runs": []}
    finals = []
    for (point, sign, label, enable), (time, values) in zip(cases, runs):
        errors, vtune = settling_errors(time, values, vdd, enable)
        at_point = at_lock_point(p, point)
        predicted = model.settle(at_point, errors[0], CYCLES, vtune=point["vtune"])
        crossover_here, margin_here = model.bandwidth_and_margin(at_point)
        finals.append(errors[-1])
        tag = f"{point['name']}_{label}"
        print(f"settle_start_{tag}_ps = {errors[0] * 1e12:.2f}")
        print(f"settle_end_{tag}_ps = {errors[-1] * 1e12:.3f}")
        print(f"settle_model_end_{tag}_ps = {predicted[-1] * 1e12:.3f}")
        record["runs"].append({"point": point["name"], "start": label, "vtune_lock": point["vtune"],
                               "kvco": point["kvco"], "bandwidth_hz": crossover_here, "margin_deg": margin_here,
                               "errors_ps": (errors * 1e12).tolist(), "model_ps": (predicted * 1e12).tolist(),
                               "vtune_v": vtune.tolist()})
    print(f"settle_error_ps = {measure.worst_magnitude(np.array(finals) * 1e12):.3f}")
    with open(os.path.join(folder, "settling.json"), "w") as handle:
        json.dump(record, handle, indent=1)

    # LOCK DETECTOR
    if os.path.isfile(os.path.join(ROOT, "rtl", "pll_logic.sv")):
        print("note: settle_lock_detect replays each settling run's edges through rtl/pll_logic.sv in Icarus; "
              "the logic is not co-simulated in ngspice", file=sys.stderr)
        try:
            cycles = [lock_by_cycle(os.path.join(folder, name, "logic"), time, values, vdd, case[3] + PERIOD / 2)
                      for (name, _, _), (time, values), case in zip(jobs, runs, cases)]
            latest = max(CYCLES + 1 if cycle is None else cycle for cycle in cycles)
            print(f"settle_lock_cycle = {latest}")
            print(f"settle_lock_detect = {1 if latest <= CYCLES else 0}")
        except Exception:
            traceback.print_exc()
            failures.append("lock detector replay")
    else:
        print("note: rtl/pll_logic.sv is missing, so settle_lock_detect is not measured", file=sys.stderr)

    # COLD LOCK
    if os.path.isfile(COLD_LOCK):
        try:
            print(f"cold_lock_us = {cold_lock(parameters_path):.3f}")
        except Exception:
            traceback.print_exc()
            failures.append("cold lock")

    # NOISE AND SPURS
    for name in ("noise", "spurs"):
        try:
            for key, value in helper_figures(name, p, folder, corner["name"]).items():
                print(f"{key} = {value:.6g}")
        except Exception:
            traceback.print_exc()
            failures.append(name)

    if failures:
        raise SystemExit(f"not measured: {', '.join(failures)}")


if __name__ == "__main__":
    main()
