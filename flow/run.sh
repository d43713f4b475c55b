#!/usr/bin/env bash
# Stock OpenROAD flow of the test-mode logic, then its routing violations and its slack
# at the slow and the fast corner, one at a time
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
here=$root/flow
work=$root/build/flow
flow_home=${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

results=$work/results/sky130hd/testmode/base
reports=$work/reports/sky130hd/testmode/base

# flow
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! timeout 900 make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
    DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=2 >flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

status=0

# Detailed routing writes one "violation type" entry for each violation it left, and
# the same count as a metric. Both must be there and agree.
drc=$reports/5_route_drc.rpt
metric=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$work/logs/sky130hd/testmode/base/5_2_route.json" 2>/dev/null || true)
if [[ -f $drc && $metric =~ ^[0-9]+$ ]] && (( $(grep -c 'violation type' "$drc" || true) == metric )); then
  echo "route_violations = $metric"
else
  echo "routing violations unread: report $drc, metric '$metric'" >&2
  status=1
fi

# slack, one corner in each session
failed=()
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  CORNER_LIB=$lib FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef \
    TESTMODE_SDC=$here/testmode.sdc \
    timeout 300 openroad -no_init -threads 2 -exit "$here/slack.tcl" >"$work/slack_$corner.log" 2>&1 \
    || failed+=("$corner")
done

for check in setup:max hold:min; do
  for corner in slow fast; do
    log=$work/slack_$corner.log
    value=
    [[ " ${failed[*]} " == *" $corner "* ]] || value=$(sed -n "s/^worst slack ${check#*:} \(-\?[0-9][0-9.]*\)$/\1/p" "$log")
    if [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]]; then
      echo "${check%:*}_slack_${corner}_ns = $value"
    else
      echo "no ${check%:*} slack at $corner, see $log" >&2
      status=1
    fi
  done
done

exit $status
