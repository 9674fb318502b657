#!/usr/bin/env bash
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=$(dirname "$flow_dir")/build/flow

fail() {
  echo "flow/run.sh: $*" >&2
  exit 1
}

[[ -n ${FLOW_HOME:-} ]] || fail "FLOW_HOME is unset; point it at the flow/ folder of OpenROAD-flow-scripts"
[[ -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME=$FLOW_HOME holds no ORFS Makefile"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is unset"

# STOCK FLOW
# Every run starts from an empty folder, so a stale result can never be read.
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work" all > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the ORFS flow failed (build/flow/flow.log)"
fi

results=$work/results/sky130hd/dcoc_seq/base
logs=$work/logs/sky130hd/dcoc_seq/base
reports=$work/reports/sky130hd/dcoc_seq/base

for file in "$results"/6_final.{odb,v,spef,gds} "$logs/5_2_route.json" "$reports/5_route_drc.rpt"; do
  [[ -f $file ]] || fail "the flow left no ${file#"$work"/}"
done

# ROUTING AND ANTENNA COUNTS
metric() {
  python3 - "$logs/$1" "$2" <<'EOF'
import json, sys
value = json.load(open(sys.argv[1])).get(sys.argv[2])
if type(value) is not int or value < 0:
    sys.exit(f"{sys.argv[2]} in {sys.argv[1]} is {value!r}, not a count")
print(value)
EOF
}

drc=$(metric 5_2_route.json detailedroute__route__drc_errors) || fail "no DRC count from detailed routing"
antenna=$(metric 5_2_route.json detailedroute__antenna__violating__pins) || fail "no antenna count"

drc_listed=$(grep -c '^[[:space:]]*violation type:' "$reports/5_route_drc.rpt" || true)
[[ $drc_listed == "$drc" ]] || fail "5_route_drc.rpt lists $drc_listed violations, the metrics $drc"

# SIGN-OFF TIMING
# One session for each corner, with only that corner's Liberty loaded, on the
# final netlist and the SPEF that OpenRCX wrote in the finish step.
liberty() {
  make -s -f "$flow_dir/config.mk" --eval "show: ; @echo \$($1)" show
}

declare -A figure
for corner in slow fast; do
  lib=$(liberty "${corner^^}_LIB_FILES") || fail "no Liberty for the $corner corner"
  [[ $lib =~ ^[^[:space:]]+$ && -f $lib ]] || fail "the $corner corner needs exactly one Liberty file, got '$lib'"

  result=$work/sta_$corner.txt
  if ! STA_LIBERTY=$lib STA_NETLIST=$results/6_final.v STA_SPEF=$results/6_final.spef \
      STA_SDC=$flow_dir/constraint.sdc STA_RESULT=$result \
      sta -no_init -no_splash -exit "$flow_dir/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
    tail -n 20 "$work/sta_$corner.log" >&2
    fail "timing at the $corner corner failed (build/flow/sta_$corner.log)"
  fi
  [[ -f $result ]] || fail "timing at the $corner corner wrote no result"

  for name in setup_slack_ns hold_slack_ns drv_violations; do
    line=$(grep "^$name = " "$result" || true)
    [[ $line =~ ^$name\ =\ (-?[0-9]+(\.[0-9]+)?)$ ]] || fail "no $name in sta_$corner.txt"
    figure[${name}_$corner]=${BASH_REMATCH[1]}
  done
  [[ ${figure[drv_violations_$corner]} =~ ^[0-9]+$ ]] || fail "drv_violations at $corner is no count"
done

# FIGURES
# violations adds the DRC errors left by detailed routing, the pins that break
# the antenna rule after it, and the max slew, capacitance and fanout violators
# at the slow and at the fast corner.
echo "violations = $((drc + antenna + ${figure[drv_violations_slow]} + ${figure[drv_violations_fast]}))"
echo "setup_slack_slow_ns = ${figure[setup_slack_ns_slow]}"
echo "hold_slack_slow_ns = ${figure[hold_slack_ns_slow]}"
echo "setup_slack_fast_ns = ${figure[setup_slack_ns_fast]}"
echo "hold_slack_fast_ns = ${figure[hold_slack_ns_fast]}"
