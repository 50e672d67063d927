#!/usr/bin/env bash
set -euo pipefail

fail() {
  echo "error: $*" >&2
  exit 1
}

[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME names no OpenROAD flow"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "PDK_ROOT names no sky130A"
for tool in make yosys openroad klayout time; do
  type -P "$tool" >/dev/null || fail "$tool is not installed"
done

root=$PWD
run=${SIGNOFF_DIR:-build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
logs=$run/logs/sky130hd/pa_ctrl/base
reports=$run/reports/sky130hd/pa_ctrl/base
results=$run/results/sky130hd/pa_ctrl/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# the flow's python needs the yaml module
python=${PYTHON_EXE:-/usr/bin/python3}
"$python" -c 'import yaml' 2>/dev/null || fail "$python has no yaml module for the flow"

# stock flow through the final report, without lvs
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
start=$SECONDS
echo "flow: synthesis to final report in $run" >&2
if ! (cd "$run" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$run" PYTHON_EXE="$python" NUM_CORES=2 finish) >"$run/flow.log" 2>&1; then
  tail -n 20 "$run/flow.log" >&2
  fail "the flow failed, see $run/flow.log"
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow left no $file"
done

# detailed router, last iteration and its report
route_log=$logs/5_2_route.log
drc_report=$reports/5_route_drc.rpt
[ -f "$route_log" ] || fail "no detailed routing log"
[ -f "$drc_report" ] || fail "no detailed routing report"
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $route_log"
listed=$(grep -c '^violation type' "$drc_report" || true)
[ "$listed" -eq "$violations" ] || fail "$drc_report lists $listed violations, the log $violations"

# one corner a session, 5% derate, parasitics extracted by the flow
declare -A slack
for corner in slow fast; do
  case $corner in
    slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  found=$run/slack_$corner.txt
  rm -f "$found"
  FLOW_LIB=$lib FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc FLOW_SLACK=$found \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/sta.tcl" >"$run/sta_$corner.log" 2>&1 ||
    fail "timing at the $corner corner failed, see $run/sta_$corner.log"
  grep -q 'ERROR' "$run/sta_$corner.log" && fail "errors in $run/sta_$corner.log"
  for check in setup hold; do
    value=$(awk -v check=$check '$1 == check { print $2 }' "$found" 2>/dev/null)
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $check slack at the $corner corner"
    # a design with no timed path reports a slack of 1e30
    awk -v x="$value" 'BEGIN { exit !(x > -1000 && x < 1000) }' || fail "no $check path timed at the $corner corner"
    slack[${check}_$corner]=$value
  done
done

worst() {
  awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f\n", (a < b) ? a : b }'
}

# design size
metrics=$logs/6_report.json
read -r cells area utilisation < <("$python" - "$metrics" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["finish__design__instance__count__stdcell"],
      metrics["finish__design__instance__area__stdcell"],
      100 * metrics["finish__design__instance__utilization"])
PY
) || fail "no design size in $metrics"

elapsed=$((SECONDS - start))
echo "flow: finished in $elapsed s, logs in $run" >&2

for check in setup hold; do
  for corner in slow fast; do
    printf '%s_slack_%s_ns = %.4f\n' $check $corner "${slack[${check}_$corner]}"
  done
  echo "${check}_slack_ns = $(worst "${slack[${check}_slow]}" "${slack[${check}_fast]}")"
done
echo "route_violations = $violations"
echo "cells = $cells"
printf 'area_um2 = %.1f\n' "$area"
printf 'utilisation_pct = %.1f\n' "$utilisation"
