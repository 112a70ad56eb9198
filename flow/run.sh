#!/usr/bin/env bash
# Figures of the routed core for signoff: timing at slow and fast, route violations and area
# The flow itself runs once, in `make routed`, and the replays read the same result. This bench refuses a result
# that is missing or was made from other sources.
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
work="$root/build/flow"
results="$work/results/ihp-sg13g2/stackcap/base"
logs="$work/logs/ihp-sg13g2/stackcap/base"

for file in "$work/sources.sha256" "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json" \
    "$logs/6_report.json"; do
  if [[ ! -f "$file" ]]; then
    echo "$file is missing; make routed runs the flow" >&2
    exit 1
  fi
done
(cd "$root" && sha256sum --check --quiet "$work/sources.sha256") || {
  echo "the routed core in $work was made from other sources; make routed runs the flow again" >&2
  exit 1
}

# Each corner in its own session
for corner in slow fast; do
  STACKCAP_ROOT="$root" STACKCAP_RESULTS="$results" STACKCAP_CORNER="$corner" FLOW_HOME="$flow_home" \
    openroad -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 || { tail -n 20 "$work/sta_$corner.log" >&2; exit 1; }
done

python3 - "$work" "$logs" <<'PYTHON'
import json, re, sys
work, logs = sys.argv[1:]
found = {}
for corner in ("slow", "fast"):
    text = open(f"{work}/sta_{corner}.log").read()
    lines = re.findall(rf"(?m)^{corner} (setup|hold|clocks|synchroniser|unconstrained) (\S+)$", text)
    for key in ("setup", "hold", "clocks"):
        values = [value for name, value in lines if name == key]
        if len(values) != 1:
            sys.exit(f"sta at {corner} printed no single {key} figure; see {work}/sta_{corner}.log")
        found[corner, key] = float(values[0])
    found[corner, "synchroniser"] = [value for name, value in lines if name == "synchroniser"]
    found[corner, "unconstrained"] = [value for name, value in lines if name == "unconstrained"]

print(f"setup_slack_ns = {min(found['slow', 'setup'], found['fast', 'setup']):.3f}")
print(f"hold_slack_ns = {min(found['slow', 'hold'], found['fast', 'hold']):.3f}")
for corner in ("slow", "fast"):
    print(f"# {corner}: setup {found[corner, 'setup']:.3f} ns, hold {found[corner, 'hold']:.3f} ns, "
          f"{found[corner, 'clocks']:.0f} clocks")

route = json.load(open(f"{logs}/5_2_route.json"))
final = json.load(open(f"{logs}/6_report.json"))
print(f"route_violations = {route['detailedroute__route__drc_errors']}")
print(f"area_um2 = {final['finish__design__instance__area__stdcell']:.1f}")
print(f"die_area_um2 = {final['finish__design__die__area']:.1f}")

# Every endpoint but EN's synchroniser input must have a clock
unconstrained = sorted(set(found["slow", "unconstrained"]) | set(found["fast", "unconstrained"]))
synchroniser = sorted(set(found["slow", "synchroniser"]) | set(found["fast", "synchroniser"]))
print(f"unconstrained_endpoints = {len(unconstrained)}")
print(f"# EN synchroniser input, unclocked behind its false path: {' '.join(synchroniser) or 'none'}")
if unconstrained:
    sys.exit(f"endpoints without a clock: {' '.join(unconstrained)}")
PYTHON
