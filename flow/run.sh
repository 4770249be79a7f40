#!/usr/bin/env bash
# Sequencer through OpenROAD-flow-scripts
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/sequencer/base
logs=$work/logs/sky130hd/sequencer/base
timing=$work/timing

# Keep TMPDIR short, because abc in Yosys hangs under a long one where TERM
# is unset or dumb.
export TMPDIR=/tmp

say() { echo "flow: $*" >&2; }
fail() { say "$*"; exit 1; }

# Check the tools and the kit
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder"
[ -d "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "PDK_ROOT has no sky130A standard cells"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work" "$timing"

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=3)

# Run each stage of the flow
for stage in synth floorplan place cts route finish; do
  say "$stage"
  "${orfs[@]}" "$stage" >> "$work/make.log" 2>&1 \
    || fail "$stage failed, see build/flow/make.log"
done
[ -f "$results/6_final.odb" ] && [ -f "$logs/6_report.log" ] \
  || fail "the flow did not reach its final report"

# Time the routed design at both corners
say "timing the routed design at slow and fast with extracted parasitics"
TIMING_DIR=$timing "${orfs[@]}" run RUN_SCRIPT="$root/flow/sta.tcl" RUN_LOG_NAME_STEM=7_timing \
  > "$work/timing.log" 2>&1 || fail "timing failed, see build/flow/timing.log"

python3 "$root/flow/report.py" --timing "$timing" --route "$logs/5_2_route.json"
say "done in ${SECONDS} s"
