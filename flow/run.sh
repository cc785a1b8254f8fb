#!/bin/sh
set -u

cd "$(dirname "$0")/.." || exit 1
root=$(pwd)
work=${FLOW_WORK:-${SIGNOFF_DIR:-$root/build}/flow}
case "$work" in /*) ;; *) work=$root/$work ;; esac
design=gmc_digital

fail() {
  echo "flow: $1" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd" ] || fail "PDK_ROOT does not hold sky130_fd_sc_hd"
for tool in make openroad yosys klayout python3; do
  command -v $tool > /dev/null 2>&1 || fail "$tool is not installed"
done

# STOCK FLOW
# The flow runs with an empty HOME so that no user settings reach it.
rm -rf "$work"
mkdir -p "$work/home" || fail "cannot create $work"
started=$(date +%s)
HOME=$work/home make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" > "$work/flow.log" 2>&1
status=$?
echo "flow_seconds = $(( $(date +%s) - started ))"
if [ $status -ne 0 ]; then
  tail -n 30 "$work/flow.log"
  fail "the flow stopped with status $status, log in $work/flow.log"
fi

results=$work/results/sky130hd/$design/base
reports=$work/reports/sky130hd/$design/base
logs=$work/logs/sky130hd/$design/base
for file in "$results/6_final.gds" "$results/6_final.odb" "$results/6_final.sdc" \
            "$results/6_final.spef" "$logs/5_2_route.log" "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || fail "the flow left no $file"
done

# TIMING AT EACH LIBERTY CORNER
# Each corner takes the Liberty file that the flow itself used.
for corner in slow fast; do
  variable=$(echo $corner | tr a-z A-Z)_LIB_FILES
  lib=$(HOME=$work/home make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" print-$variable | sed -n "s/^$variable: //p")
  [ -f "$lib" ] || fail "no single Liberty file in $variable"
  HOME=$work/home FLOW_RESULTS=$results CORNER_NAME=$corner CORNER_LIB=$lib \
    openroad -no_init -exit -threads 1 flow/slack.tcl > "$reports/timing_$corner.rpt" 2>&1 \
    || { tail -n 20 "$reports/timing_$corner.rpt"; fail "timing at the $corner corner did not run"; }
done

# FIGURES
python3 flow/flow_report.py --slow "$reports/timing_slow.rpt" --fast "$reports/timing_fast.rpt" \
  --route-log "$logs/5_2_route.log" --drc "$reports/5_route_drc.rpt"
