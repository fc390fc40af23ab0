#!/bin/bash
# Column controller through the stock OpenROAD flow on sky130hd
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
export TMPDIR=/tmp

fail() {
  echo "flow: $1" >&2
  exit 1
}

# Clean build
rm -rf "$work"
mkdir -p "$work"
if ! "${flow[@]}" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "stock flow failed, see $work/flow.log"
fi

# Slack at both corners
# The run target pipes OpenROAD through tee and hides its exit code, so the
# RESULT lines are the proof that the report finished.
"${flow[@]}" run RUN_SCRIPT="$root/flow/report.tcl" > "$work/report.log" 2>&1 || true
setup=$(awk '$1 == "RESULT" && $2 == "setup_slack_ns" {print $3}' "$work/report.log")
hold=$(awk '$1 == "RESULT" && $2 == "hold_slack_ns" {print $3}' "$work/report.log")
[[ -n $setup && -n $hold ]] || fail "no slack in $work/report.log"

# The same routed design timed at 64 MHz
"${flow[@]}" run RUN_SCRIPT="$root/flow/report.tcl" SDC_FILE="$root/flow/constraint_64mhz.sdc" \
  RUN_LOG_NAME_STEM=report_64mhz > "$work/report_64mhz.log" 2>&1 || true
setup_64mhz=$(awk '$1 == "RESULT" && $2 == "setup_slack_ns" {print $3}' "$work/report_64mhz.log")
hold_64mhz=$(awk '$1 == "RESULT" && $2 == "hold_slack_ns" {print $3}' "$work/report_64mhz.log")
[[ -n $setup_64mhz && -n $hold_64mhz ]] || fail "no 64 MHz slack in $work/report_64mhz.log"

# Detailed-route violations
route_json=$work/logs/sky130hd/column_controller/base/5_2_route.json
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$route_json") \
  || fail "no route metrics in $route_json"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "setup_slack_64mhz_ns = $setup_64mhz"
echo "hold_slack_64mhz_ns = $hold_64mhz"
