#!/usr/bin/env bash
# The logic through the stock OpenROAD flow on sky130hd, then OpenSTA at the slow and fast corners.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
test -n "${FLOW_HOME:-}" && test -d "$FLOW_HOME" || { echo "FLOW_HOME is not set to the flow's folder" >&2; exit 1; }

# STOCK FLOW
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" HOLM_ROOT="$root" > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log" >&2; exit 1; }

# SLACK
# One corner loaded at a time.
results="$work/results/sky130hd/holm_logic/base"
libs="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
: > "$work/report.txt"
for corner in slow:sky130_fd_sc_hd__ss_n40C_1v60 fast:sky130_fd_sc_hd__ff_n40C_1v95; do
    CORNER=${corner%%:*} LIB="$libs/${corner#*:}.lib" RESULTS="$results" SDC="$root/flow/constraint.sdc" \
        sta -no_init -no_splash -exit "$root/flow/report.tcl" >> "$work/report.txt" 2>&1 \
        || { tail -30 "$work/report.txt" >&2; exit 1; }
done
