#!/usr/bin/env python3
"""Runs pll_logic through reset in Icarus and counts output bits that are ever unknown afterwards."""
import argparse
import glob
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))


def default_design():
    files = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    return [path for path in files if os.path.basename(path) != "holm_logic.sv"]


def unknown_outputs(log):
    """Output bits flagged unknown in the testbench log; raises ValueError when the log is incomplete."""
    samples = re.search(r"^reset test samples (\d+)$", log, re.M)
    mask = re.search(r"^reset test unknown ([01xz]{32})$", log, re.M)
    if not samples or not mask:
        raise ValueError("the reset testbench did not finish")
    if int(samples.group(1)) < 100:
        raise ValueError(f"only {samples.group(1)} samples were taken")
    if set(mask.group(1)) - {"0", "1"}:
        raise ValueError("the unknown-output mask is itself unknown")
    return mask.group(1).count("1")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("design", nargs="*", help="design files (default: rtl/ less holm_logic.sv)")
    parser.add_argument("--define", action="append", default=[], help="a macro for iverilog, NAME or NAME=VALUE")
    arguments = parser.parse_args()

    design = arguments.design or default_design()
    missing = [path for path in design if not os.path.isfile(path)]
    if not design or missing:
        print(f"reset test: missing design files {missing}", file=sys.stderr)
        return 1
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_reset")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "reset_bench.vvp")
    command = ["iverilog", "-g2012", "-s", "reset_bench", "-o", image]
    command += [f"-D{name}" for name in arguments.define]
    command += design + [os.path.join(HERE, "reset_bench.sv")]
    build = subprocess.run(command, capture_output=True, text=True)
    if build.returncode != 0:
        print(f"reset test: iverilog failed\n{build.stdout}{build.stderr}", file=sys.stderr)
        return 1
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, "reset_bench.log"), "w") as handle:
        handle.write(log)
    try:
        count = unknown_outputs(log)
    except ValueError as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 1
    if run.returncode != 0:
        print(f"reset test: vvp exited with {run.returncode}", file=sys.stderr)
        return 1
    print(f"reset_unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
