#!/usr/bin/env bash
# The controller's core through the stock OpenROAD flow into build/flow, once for the timing bench and the replays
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

# The sources are hashed before the run, so an edit made while it runs leaves the result stale.
cd "$root"
sha256sum $(cat flow/sources) > "$work/sources.sha256.partial"

# The flow's own `make lvs` fails as installed, so the run stops at the final GDS and nothing here depends on it.
STACKCAP_ROOT="$root" make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_VARIANT=base finish > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  echo "the flow stopped; its log is $work/flow.log" >&2
  exit 1
}

mv "$work/sources.sha256.partial" "$work/sources.sha256"
