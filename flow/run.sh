#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

for tool in make openroad sta yosys klayout python3; do
  command -v "$tool" > /dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

# RUN FOLDER
# Every product goes under build/flow, because FLOW_HOME may be read-only and the
# final report writes into the current folder.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
  NUM_CORES=2 OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)"
  YOSYS_EXE="$(command -v yosys)")
reports=reports/sky130hd/seq/base
logs=logs/sky130hd/seq/base

# FLOW
if ! "${orfs[@]}" finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow: ORFS failed, log in build/flow/flow.log" >&2
  exit 1
fi
test -s results/sky130hd/seq/base/6_final.gds || { echo "flow: no routed GDS" >&2; exit 1; }

# TIMING AND ANTENNAS
if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/final_sta.tcl" RUN_LOG_NAME_STEM=7_final_sta > sta.log 2>&1; then
  tail -n 10 sta.log >&2
  echo "flow: timing of the routed design failed, log in build/flow/sta.log" >&2
  exit 1
fi

python3 "$root/flow/figures.py" "$reports" "$logs"
