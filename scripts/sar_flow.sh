#!/usr/bin/env bash
# Search logic through the stock flow
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

root=$(cd "$(dirname "$0")/.." && pwd)
flow=$root/flow/amp_cal
# Work in signoff's folder when it runs the script
run=${SIGNOFF_DIR:-$root/build/sar_flow}
work=$run/work
results=$work/results/ihp-sg13g2/amp_cal/base
reports=$work/reports/ihp-sg13g2/amp_cal/base
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
  echo "sar_flow: $*" >&2
  exit 1
}

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$run"

# Run the flow on one core
echo "sar_flow: running the flow from rtl/amp_cal.sv, log in $run/flow.log"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    finish > "$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  fail "the flow failed"
fi
for file in 6_final.odb 6_final.spef; do
  [[ -s $results/$file ]] || fail "the flow wrote no $file"
done

# Time each corner in a session of its own
export FLOW_RESULTS=$results AMP_CAL_SDC=$flow/constraint.sdc
setup=""
hold=""
for corner in slow fast; do
  case $corner in
    slow) export CORNER_LIB=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) export CORNER_LIB=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "sar_flow: timing the $corner corner, report in $run/timing_$corner.log"
  CORNER=$corner openroad -no_init -exit "$flow/corner_timing.tcl" > "$run/timing_$corner.log" 2>&1 \
    || { tail -n 20 "$run/timing_$corner.log" >&2; fail "timing failed at the $corner corner"; }
  line=$(grep -E "^corner $corner setup_slack -?[0-9.]+ hold_slack -?[0-9.]+$" "$run/timing_$corner.log") \
    || fail "no slack line in timing_$corner.log"
  read -r _ _ _ corner_setup _ corner_hold <<< "$line"
  echo "sar_flow: $corner corner setup slack $corner_setup ns, hold slack $corner_hold ns"
  setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN { print (a < b) ? a : b }')
  hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN { print (a < b) ? a : b }')
done

# Count route markers, antenna violations and open nets
drc_report=$reports/5_route_drc.rpt
[[ -f $drc_report ]] || fail "the flow wrote no 5_route_drc.rpt"
markers=$(grep -c "^violation type:" "$drc_report" || true)
echo "sar_flow: checking antennas and open nets, report in $run/route_check.log"
openroad -no_init -exit "$flow/route_check.tcl" > "$run/route_check.log" 2>&1 \
  || { tail -n 20 "$run/route_check.log" >&2; fail "the route check failed"; }
line=$(grep -E "^route antenna_nets [0-9]+ unrouted_nets [0-9]+$" "$run/route_check.log") \
  || fail "no count line in route_check.log"
read -r _ _ antennas _ unrouted <<< "$line"
echo "sar_flow: $markers route markers, $antennas antenna nets, $unrouted unrouted nets"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $((markers + antennas + unrouted))"
