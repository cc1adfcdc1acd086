#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
libraries=$flow_home/platforms/ihp-sg13g2/lib
work=$root/build/flow
results=$work/results/ihp-sg13g2/hantic_ctrl/base
reports=$work/reports/ihp-sg13g2/hantic_ctrl/base
logs=$work/logs/ihp-sg13g2/hantic_ctrl/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

rm -rf "$work"
mkdir -p "$work"

# FLOW
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi

# TIMING
# One session a corner, so that each has only its own Liberty
setup=
hold=
for corner in slow fast; do
  case $corner in
    slow) liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$work/timing_$corner.log
  RESULTS_DIR=$results LIBERTY=$liberty \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/timing.tcl" > "$log" 2>&1 \
    || { tail -n 20 "$log" >&2; fail "timing at the $corner corner failed, see $log"; }
  corner_setup=$(sed -n 's/^setup_slack_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
  corner_hold=$(sed -n 's/^hold_slack_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
  [[ $corner_setup =~ ^-?[0-9]+\.[0-9]+$ && $corner_hold =~ ^-?[0-9]+\.[0-9]+$ ]] \
    || fail "no slack read from $log"
  echo "$corner corner: setup slack $corner_setup ns, hold slack $corner_hold ns" >&2
  setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN { print (a < b ? a : b) }')
  hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN { print (a < b ? a : b) }')
done

# VIOLATIONS
# The router's count after its last iteration, its report, and the antenna check that follows it
route_log=$logs/5_2_route.log
drc_report=$reports/5_route_drc.rpt
[[ -f $route_log && -f $drc_report ]] || fail "routing log or DRC report missing"
drc_log=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)
drc_listed=$(grep -c '^ *violation type' "$drc_report" || true)
antennas=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$route_log" | tail -n 1)
[[ $drc_log =~ ^[0-9]+$ && $drc_listed =~ ^[0-9]+$ && $antennas =~ ^[0-9]+$ ]] \
  || fail "violation counts not read from $route_log"
drc=$((drc_log > drc_listed ? drc_log : drc_listed))
echo "routing DRC $drc, antenna nets $antennas" >&2

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antennas))"
