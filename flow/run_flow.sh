#!/usr/bin/env bash
# Trim search place and route
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work="$root/build/flow"
results="$work/results/sky130hd/oriva_cal/base"
reports="$work/reports/sky130hd/oriva_cal/base"
logs="$work/logs/sky130hd/oriva_cal/base"

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# Check the tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"

# Start from an empty work area
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp

# Run the stock flow to the final layout
# Run make inside the work area, because parasitic extraction writes a scratch
# file into the current folder.
echo "run_flow: synthesis to final layout, log in build/flow/flow.log"
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish) \
      >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed"
fi
echo "run_flow: flow took $(( $(date +%s) - start )) s"

# Check the outputs
for file in "$results/6_final.odb" "$results/6_final.gds" "$results/6_final.sdc" \
            "$logs/5_2_route.json" "$logs/6_report.json"; do
  [ -s "$file" ] || fail "missing or empty ${file#"$root/"}"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "missing ${reports#"$root/"}/5_route_drc.rpt"

# Confirm the derate reached the final timing
grep -q '^set_timing_derate -early 0\.95' "$results/6_final.sdc" \
  || fail "early derate missing from 6_final.sdc"
grep -q '^set_timing_derate -late 1\.05' "$results/6_final.sdc" \
  || fail "late derate missing from 6_final.sdc"

# Read a figure from a step's metrics
metric() {
  python3 - "$1" "$2" <<'PYTHON'
import json, math, sys
value = json.load(open(sys.argv[1])).get(sys.argv[2])
if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
    sys.exit(1)
print(value)
PYTHON
}

# Read the worst slacks over both corners
setup=$(metric "$logs/6_report.json" finish__timing__setup__ws) \
  || fail "no setup slack in 6_report.json"
hold=$(metric "$logs/6_report.json" finish__timing__hold__ws) \
  || fail "no hold slack in 6_report.json"

# Count the violations of the final routing
# Cross-check the router's count against its DRC report, which is left empty
# when the routing is clean.
violations=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors) \
  || fail "no violation count in 5_2_route.json"
entries=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
[ "$entries" -eq "$violations" ] \
  || fail "5_route_drc.rpt lists $entries violations, 5_2_route.json counts $violations"

printf 'setup_slack_ns = %.4f\n' "$setup"
printf 'hold_slack_ns = %.4f\n' "$hold"
printf 'route_violations = %d\n' "$violations"
