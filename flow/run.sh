#!/bin/bash
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-$project/build/flow}")
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$out/results/ihp-sg13g2/pll_ctrl/base

fail() {
  echo "flow: $1" >&2
  exit 1
}

for tool in make openroad yosys python3; do
  command -v $tool > /dev/null || fail "$tool is not installed"
done
[ -d "$FLOW_HOME" ] || fail "FLOW_HOME does not name the flow"

# a fresh run, because make would take an earlier run's results as current
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/timing"
mkdir -p "$out"

# the outer make's flags must not reach the flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$out" \
     NUM_CORES=2 route > "$out/flow.log" 2>&1; then
  tail -n 20 "$out/flow.log" >&2
  fail "the stock flow stopped, see $out/flow.log"
fi

for corner in slow fast; do
  mkdir -p "$out/timing/$corner"
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! REPORT_DIR="$out/timing/$corner" REPORT_ODB="$results/5_route.odb" \
       REPORT_LIBERTY="$liberty" REPORT_RCX_RULES="$platform/rcx_patterns.rules" \
       REPORT_SDC="$project/flow/pll_ctrl.sdc" \
       openroad -exit -no_init -no_splash -threads 2 "$project/flow/report.tcl" \
       > "$out/timing/$corner/report.log" 2>&1; then
    tail -n 20 "$out/timing/$corner/report.log" >&2
    fail "timing at the $corner corner stopped"
  fi
done

python3 "$project/measure/flow.py" "$out"
