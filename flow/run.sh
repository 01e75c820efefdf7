#!/usr/bin/env bash
# sinc3 decimator through the stock OpenROAD flow

set -euo pipefail

# Work under build/, never in the flow's own folder
flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$flow_dir")
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the process kits}"

# Start from an empty work folder
# A stale result from an earlier run must never stand in for a step that failed.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
log_dir=$work/logs/sky130hd/sinc3/base
reports=$work/reports/sky130hd/sinc3/base

# Place and route through the final report, without the merged GDS
# TMPDIR is short because Yosys's abc can hang under a long one.
export TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
    "$log_dir/6_report.log" > "$work/flow.log" 2>&1 || {
    tail -30 "$work/flow.log" >&2
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
}

# Time the routed block at both corners
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
    FLOW_SDC="$flow_dir/constraint.sdc" RUN_SCRIPT="$flow_dir/timing.tcl" RUN_LOG_NAME_STEM=7_timing \
    run > "$work/timing.log" 2>&1 || {
    tail -30 "$work/timing.log" >&2
    echo "flow: timing failed, see $work/timing.log" >&2
    exit 1
}

# Print the figures
python3 "$flow_dir/reports.py" "$reports" "$log_dir"
