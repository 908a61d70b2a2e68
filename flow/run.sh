#!/bin/sh
set -eu

: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
root=$(pwd)
work=$root/build/flow
design=ihp-sg13g2/gainseq/base
results=$work/results/$design
reports=$work/reports/$design
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() {
  echo "gainseq flow: $*" >&2
  exit 1
}

test -f rtl/gainseq.sv || fail "rtl/gainseq.sv is missing (run from the project root)"

# FLOW
# Every run starts clean, because the stock flow does not rebuild when only the SDC or
# the configuration has changed.
for folder in results logs objects reports; do
  rm -rf "$work/$folder/$design"
done
mkdir -p "$work"

# Run from make check, the flags of the calling make reach this make and run the stock flow's
# steps in parallel, which loses a floorplan target. The flow sets its own threads.
unset MAKEFLAGS MFLAGS MAKELEVEL
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/gainseq/config.mk" finish \
    > "$work/make.log" 2>&1; then
  tail -n 30 "$work/make.log" >&2
  fail "the stock flow failed, see build/flow/make.log"
fi
for file in 6_final.odb 6_final.gds 6_final.spef; do
  test -s "$results/$file" || fail "the flow left no $file"
done

# SLACK
for corner in slow fast; do
  case $corner in
    slow) liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! CORNER=$corner LIBERTY=$liberty RESULTS=$results SDC=$root/flow/gainseq/constraint.sdc \
      REPORT=$work/slack_$corner.rpt openroad -no_init -exit flow/slack.tcl \
      > "$work/slack_$corner.log" 2>&1; then
    tail -n 20 "$work/slack_$corner.log" >&2
    fail "the $corner slack check failed"
  fi
  figures=$(grep -E "^(setup|hold)_slack_${corner}_ns = -?[0-9]+(\.[0-9]+)?$" "$work/slack_$corner.log" || true)
  test "$(printf '%s\n' "$figures" | grep -c .)" -eq 2 || fail "no slack figures at the $corner corner"
  printf '%s\n' "$figures"
done

# ROUTING DRC
# The detailed router leaves its report empty when it ends clean, so the count is checked
# against the last count in its log.
drc_report=$reports/5_route_drc.rpt
test -f "$drc_report" || fail "no detailed routing report"
violations=$(grep -c "^violation type" "$drc_report" || true)
logged=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\.$/\1/p' \
  "$work/logs/$design/5_2_route.log" | tail -n 1)
test -n "$logged" || fail "no violation count in the detailed routing log"
test "$violations" -eq "$logged" || fail "the routing report has $violations violations, its log $logged"
echo "route_drc_violations = $violations"
