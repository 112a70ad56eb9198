#!/usr/bin/env bash
# Controller power from OpenSTA: controller_power.sh CORNER VCD [FROM_NS TO_NS]
set -euo pipefail

if [[ $# -ne 2 && $# -ne 4 ]]; then
  echo "usage: $0 CORNER VCD [FROM_NS TO_NS]" >&2
  exit 2
fi

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
corner="$1"
vcd="$2"
lib_dir="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

case "$corner" in
  tt)      liberty="$lib_dir/sg13g2_stdcell_typ_1p20V_25C.lib" ;;
  ss_cold) liberty="$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
  ff_hot)  liberty="$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  *)
    echo "unknown corner $corner" >&2
    exit 1
    ;;
esac

if [[ ! -r "$vcd" ]]; then
  echo "cannot read $vcd" >&2
  exit 1
fi

netlist="$root/build/ctrl/stackcap_ctrl.v"
if [[ ! -r "$netlist" ]]; then
  (cd "$root" && TMPDIR=/tmp yosys -q -c flow/synth.tcl) > /dev/null
fi

export CONTROLLER_LIBERTY="$liberty"
export CONTROLLER_VCD="$vcd"
export CONTROLLER_NETLIST="$netlist"
export CONTROLLER_FROM_NS="${3:-}"
export CONTROLLER_TO_NS="${4:-}"

log="$(mktemp)"
trap 'rm -f "$log"' EXIT
if ! sta -no_init -no_splash -exit "$root/flow/power.tcl" > "$log" 2>&1; then
  cat "$log" >&2
  echo "sta failed" >&2
  exit 1
fi

power="$(grep -E '^controller_power_uw = [0-9.eE+-]+$' "$log" || true)"
leakage="$(grep -E '^controller_leakage_uw = [0-9.eE+-]+$' "$log" || true)"
if [[ -z "$power" || -z "$leakage" ]] || grep -qiE '^(error|warning: .*not found)' "$log"; then
  cat "$log" >&2
  echo "sta printed no controller power" >&2
  exit 1
fi

echo "$power"
echo "$leakage"
