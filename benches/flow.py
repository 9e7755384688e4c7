#!/usr/bin/env python3
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from holm import flow  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")


def main():
    work = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build"), "flow")
    environment = dict(os.environ, FLOW_WORK=work)
    run = subprocess.run([os.path.join(ROOT, "flow", "run.sh")], env=environment, capture_output=True, text=True)
    if run.returncode != 0:
        raise flow.FlowError(f"the flow failed: {run.stderr.strip()[-2000:]}")

    base = ("sky130hd", "holm_logic", "base")
    with open(os.path.join(work, "report.txt")) as handle:
        found = flow.slacks(handle.read())
    with open(os.path.join(work, "logs", *base, "5_2_route.json")) as handle:
        violations = flow.route_violations(handle.read())

    # RESET TEST ON THE ROUTED NETLIST
    models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    design = [os.path.join(work, "results", *base, "6_final.v")] + [os.path.join(models, name) for name in CELL_MODELS]
    reset = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic", "reset_test.py"), *design,
                            "--define", "FUNCTIONAL", "--define", "UNIT_DELAY=#1"],
                           env=dict(os.environ, SIGNOFF_DIR=os.path.join(work, "reset")), capture_output=True, text=True)
    lines = [line for line in reset.stdout.splitlines() if line.startswith("reset_unknown_outputs = ")]
    if reset.returncode != 0 or len(lines) != 1:
        raise flow.FlowError(f"the reset test on the routed netlist could not run: {reset.stderr.strip()[-2000:]}")

    setup, setup_corner = flow.worst(found, "setup")
    hold, hold_corner = flow.worst(found, "hold")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for kind in flow.KINDS:
        for corner in flow.CORNERS:
            print(f"{kind}_slack_{corner}_ns = {found[kind, corner]:.4f}")
    print(f"# worst setup at {setup_corner}, worst hold at {hold_corner}")
    print("routed_" + lines[0])


if __name__ == "__main__":
    try:
        main()
    except (flow.FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
