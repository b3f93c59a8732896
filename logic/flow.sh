#!/usr/bin/env bash
# akiden_sar through the stock ORFS flow on sky130hd: logic/flow.sh [--synth] [WORK]
# WORK defaults to $SIGNOFF_DIR under signoff and to build/flow otherwise.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

target=finish
if [ "${1:-}" = "--synth" ]; then
  target=synth
  shift
fi
work=$(realpath -m "${1:-${SIGNOFF_DIR:-build/flow}}")
results=$work/results/sky130hd/akiden_sar/base
logs=$work/logs/sky130hd/akiden_sar/base
mkdir -p "$work"

# Every run starts clean, because the stock Makefile does not see a change of config.mk.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/check*

fail() {
  echo "flow: $*" >&2
  exit 1
}

# figure NAME FILE: the number on the line 'NAME = number'
figure() {
  local value
  value=$(sed -n "s/^$1 = \(-\?[0-9][0-9.]*\)$/\1/p" "$2")
  [ -n "$value" ] || fail "no $1 in $2"
  echo "$value"
}

stock_make() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/logic/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# stock flow
if ! stock_make "$target" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the stock flow stopped before $target ended, see $work/flow.log"
fi
if [ "$target" = synth ]; then
  test -s "$results/1_2_yosys.v" || fail "no $results/1_2_yosys.v"
  exit 0
fi

# DRC left by the detailed router
drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json") || fail "no DRC count in $logs/5_2_route.json"

# timing and antennas with one Liberty corner loaded at a time
summary=$work/check.txt
: > "$summary"
for name in slow fast; do
  variable=${name^^}_LIB_FILES
  libs=$(stock_make -s "print-$variable" | sed -n "s/^$variable: //p")
  [ -n "$libs" ] || fail "config.mk gives no $variable"
  report=$work/check_$name.txt
  rm -f "$report"
  AKIDEN_RESULTS=$results AKIDEN_LIBS=$libs \
    AKIDEN_SDC=$root/logic/flow/constraint.sdc AKIDEN_REPORT=$report \
    openroad -exit -no_init -threads 2 "$root/logic/flow/check.tcl" > "$work/check_$name.log" 2>&1 \
    || fail "the $name check failed, see $work/check_$name.log"
  setup=$(figure setup_slack_ns "$report")
  hold=$(figure hold_slack_ns "$report")
  antenna=$(figure antenna_nets "$report")
  echo "$name $setup $hold $antenna" >> "$summary"
  echo "$name corner: setup slack $setup ns, hold slack $hold ns, $antenna antenna nets"
done

read -r setup hold antenna < <(awk '
  NR == 1 || $2 < setup { setup = $2 }
  NR == 1 || $3 < hold { hold = $3 }
  $4 > antenna { antenna = $4 }
  END { print setup, hold, antenna + 0 }' "$summary")

echo "violations = $(( drc + antenna ))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
