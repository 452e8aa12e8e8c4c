#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${1:-$root/build/flow}")

fail() {
  echo "flow: $*" >&2
  exit 1
}

# TOOLS
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
openroad=$(command -v openroad) || fail "openroad is not on PATH"
yosys=$(command -v yosys) || fail "yosys is not on PATH"
platform_lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

# STOCK FLOW
# The flow runs in its own folder, so nothing is written under FLOW_HOME. It stops
# at the final report and GDS, and writes the CDL netlist that the gate-level deck
# simulates. Its own lvs target fails as installed, so nothing else of it is used.
rm -rf "$run"
mkdir -p "$run"
cd "$run"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME=. \
    NUM_CORES=2 OPENROAD_EXE="$openroad" YOSYS_EXE="$yosys" \
    finish results/ihp-sg13g2/sequencer/base/6_final.cdl > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  fail "the stock flow failed, see $run/flow.log"
fi
results=$run/results/ihp-sg13g2/sequencer/base
logs=$run/logs/ihp-sg13g2/sequencer/base

# ROUTE
# Violations after detailed routing: the router's DRC count and the nets that
# break the antenna rule, from the route step's metrics.
violations=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json
import sys

with open(sys.argv[1]) as file:
    metrics = json.load(file)
keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
missing = [key for key in keys if not isinstance(metrics.get(key), int)]
if missing:
    sys.exit("flow: no " + ", ".join(missing) + " in " + sys.argv[1])
print(sum(metrics[key] for key in keys))
EOF
) || fail "no route metrics"
echo "route_violations = $violations"

# SLACK
status=0
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$run/timing_$corner.log
  if ! FLOW_RESULTS=$results FLOW_LIBERTY=$liberty FLOW_SDC=$root/flow/constraint.sdc \
      "$openroad" -exit -no_init "$root/flow/report.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "flow: timing at the $corner corner failed, see $log" >&2
    status=1
    continue
  fi
  for kind in setup hold; do
    slack=$(sed -n "s/^${kind}_slack_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$log")
    if [ "$(printf '%s\n' "$slack" | grep -c .)" -ne 1 ]; then
      echo "flow: no single $kind slack at the $corner corner in $log" >&2
      status=1
      continue
    fi
    echo "${kind}_slack_${corner}_ns = $slack"
  done
done
exit $status
