#!/usr/bin/env bash
# The controller's core through the stock OpenROAD flow, then its figures for signoff
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
work="$root/build/flow"

if [[ ! -f "$flow_home/Makefile" ]]; then
  echo "no OpenROAD flow at $flow_home" >&2
  exit 1
fi

rm -rf "$work"
mkdir -p "$work"

# The flow's own `make lvs` fails as installed, so the run stops at the final GDS and nothing here depends on it.
STACKCAP_ROOT="$root" make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_VARIANT=base finish > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  echo "the flow stopped; its log is $work/flow.log" >&2
  exit 1
}

results="$work/results/ihp-sg13g2/stackcap/base"
logs="$work/logs/ihp-sg13g2/stackcap/base"
STACKCAP_ROOT="$root" STACKCAP_RESULTS="$results" FLOW_HOME="$flow_home" \
  openroad -exit "$root/flow/sta.tcl" > "$work/sta.log" 2>&1 || { tail -n 20 "$work/sta.log" >&2; exit 1; }
grep -E '^(setup_slack_ns|hold_slack_ns|# )' "$work/sta.log"

python3 - "$logs" <<'PYTHON'
import json, sys
route = json.load(open(f"{sys.argv[1]}/5_2_route.json"))
final = json.load(open(f"{sys.argv[1]}/6_report.json"))
print(f"route_violations = {route['detailedroute__route__drc_errors']}")
print(f"area_um2 = {final['finish__design__instance__area__stdcell']:.1f}")
print(f"die_area_um2 = {final['finish__design__die__area']:.1f}")
PYTHON
