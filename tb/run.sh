#!/usr/bin/env bash
# Builds and runs the controller benches
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
build="$root/build/ctrl"
mkdir -p "$build"

iverilog -g2012 -I "$root/tb" -o "$build/ctrl_tb.vvp" "$root/rtl/stackcap_ctrl.sv" \
  "$root/model/stackcap_model.sv" "$root/model/stackcap_macro.sv" "$root/tb/ctrl_tb.sv"
iverilog -g2012 -I "$root/tb" -o "$build/reset_tb.vvp" "$root/rtl/stackcap_ctrl.sv" "$root/tb/reset_tb.sv"

# Each bench runs from the root, because ctrl_tb writes its optional VCD there.
cd "$root"
vvp -n "$build/ctrl_tb.vvp" > "$build/ctrl_tb.log"
vvp -n "$build/reset_tb.vvp" > "$build/reset_tb.log"

bench_failures="$(grep -E '^failures = [0-9]+$' "$build/ctrl_tb.log" | tail -n 1 || true)"
reset_failures="$(grep -E '^failures = [0-9]+$' "$build/reset_tb.log" | tail -n 1 || true)"
unknown="$(grep -E '^unknown_outputs = [0-9]+$' "$build/reset_tb.log" | tail -n 1 || true)"

grep '^FAIL' "$build/ctrl_tb.log" "$build/reset_tb.log" >&2 || true

if [[ -z "$bench_failures" || -z "$reset_failures" ]]; then
  echo "a testbench printed no failure count" >&2
  exit 1
fi
if [[ -z "$unknown" ]]; then
  echo "reset_tb printed no unknown-output count" >&2
  exit 1
fi

echo "failures = $(( ${bench_failures#failures = } + ${reset_failures#failures = } ))"
echo "$unknown"
