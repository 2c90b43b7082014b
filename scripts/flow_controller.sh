#!/usr/bin/env bash
# Controller through the stock OpenROAD flow
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
config=$root/flow/controller
work=$root/build/flow/controller
logs=$work/logs/ihp-sg13g2/controller/base
reports=$work/reports/ihp-sg13g2/controller/base
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
start=$SECONDS

fail() {
  echo "flow: $1" >&2
  exit 1
}

# start from an empty build folder
rm -rf "$work"
mkdir -p "$work/signoff"

# run the stock flow through routing
echo "flow: synthesis to routing of rtl/controller.sv in build/flow/controller"
make -C "$FLOW_HOME" DESIGN_CONFIG="$config/config.mk" WORK_HOME="$work" PROJECT_ROOT="$root" \
  route > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log"; fail "routing failed, see $work/flow.log"; }
echo "flow: routed after $((SECONDS - start)) s"

# count routing and antenna violations
for report in 5_route_drc.rpt drt_antennas.log; do
  test -f "$reports/$report" || fail "the flow wrote no $report"
done
violations=$(python3 - "$logs/5_2_route.json" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
print(sum(int(metrics[key]) for key in keys))
PYTHON
) || fail "no violation count in $logs/5_2_route.json"

# extract the routed netlist
echo "flow: extracting parasitics"
(cd "$work/signoff" && WORK=$work openroad -no_init -no_splash -exit "$config/extract.tcl" > extract.log 2>&1) \
  || { tail -n 20 "$work/signoff/extract.log"; fail "extraction failed"; }
test -s "$work/signoff/controller.spef" -a -s "$work/signoff/controller.v" || fail "extraction wrote no netlist"

# time each corner on its own
declare -A setup hold
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow: OpenSTA at $(basename "$lib")"
  report=$work/signoff/timing_$corner.log
  WORK=$work PROJECT_ROOT=$root LIBERTY=$lib sta -no_init -no_splash -exit "$config/timing.tcl" > "$report" 2>&1 \
    || { tail -n 20 "$report"; fail "OpenSTA failed at the $corner corner"; }
  if grep -q -E '^(Error|Warning)' "$report"; then
    grep -E '^(Error|Warning)' "$report"
    fail "OpenSTA complained at the $corner corner, see $report"
  fi
  number='-?[0-9]+\.[0-9]+'
  setup[$corner]=$(sed -n -E "s/^setup_slack_ns = ($number)$/\1/p" "$report")
  hold[$corner]=$(sed -n -E "s/^hold_slack_ns = ($number)$/\1/p" "$report")
  test -n "${setup[$corner]}" -a -n "${hold[$corner]}" || fail "no slack in $report"
done

# print the figures
echo "violations = $violations"
echo "setup_slack_slow_ns = ${setup[slow]}"
echo "setup_slack_fast_ns = ${setup[fast]}"
echo "hold_slack_slow_ns = ${hold[slow]}"
echo "hold_slack_fast_ns = ${hold[fast]}"
echo "flow: done in $((SECONDS - start)) s"
