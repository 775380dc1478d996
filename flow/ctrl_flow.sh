#!/usr/bin/env bash
# Controller through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
work=$(realpath -m "${SIGNOFF_DIR:-build/ctrl_flow}")
orfs=$work/orfs
results=$orfs/results/sky130hd/wf_ctrl/base
reports=$orfs/reports/sky130hd/wf_ctrl/base
logs=$orfs/logs/sky130hd/wf_ctrl/base

fail() {
  echo "error: $1" >&2
  exit 1
}

# Start from an empty work folder
rm -rf "$orfs" "$work/activity"
mkdir -p "$orfs" "$work/activity"

# Run the flow to the routed design
echo "running the stock flow on one core (about 3 minutes)"
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=1 \
    finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi
for file in 6_final.v 6_final.spef; do
  [[ -s $results/$file ]] || fail "the flow left no $file"
done

# Time the routed design
echo "timing the routed design at the slow and fast corners"
RESULTS=$results SDC=$root/flow/constraint.sdc \
  SLOW_LIB=$kit/lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
  FAST_LIB=$kit/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
  sta -no_splash -exit flow/timing.tcl > "$work/timing.log" 2>&1 ||
  fail "timing stopped, see $work/timing.log"

# Simulate the routed netlist after calibration
echo "simulating the routed netlist for its activity"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o "$work/activity/activity.vvp" \
  flow/wf_ctrl_activity_tb.sv "$results/6_final.v" "$kit/verilog/primitives.v" \
  "$kit/verilog/sky130_fd_sc_hd.v" > "$work/activity/compile.log" 2>&1 ||
  fail "the activity bench did not compile, see $work/activity/compile.log"
(cd "$work/activity" && vvp -n activity.vvp) | tee "$work/activity/run.log" ||
  fail "the activity bench failed"
grep -q '^activity window complete$' "$work/activity/run.log" || fail "the activity bench did not finish"
[[ -s $work/activity/activity.vcd ]] || fail "the activity bench wrote no VCD"

# Take the power at the typical corner
echo "taking the power after calibration at tt"
RESULTS=$results SDC=$root/flow/constraint.sdc VCD=$work/activity/activity.vcd \
  TYPICAL_LIB=$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
  sta -no_splash -exit flow/power.tcl > "$work/power.log" 2>&1 ||
  fail "the power run stopped, see $work/power.log"

# Print the figures
python3 flow/flow_figures.py --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  --timing "$work/timing.log" --power "$work/power.log" --metrics "$logs/6_report.json"
