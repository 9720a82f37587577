#!/usr/bin/env bash
# trim_search through the kit's stock OpenROAD flow, then its timing at the slow and fast corners
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?}/orfs
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib
slow_lib=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/benches/flow/config.mk" PROJECT_ROOT="$root" \
  WORK_HOME="$work" SLOW_LIB_FILES="$slow_lib" FAST_LIB_FILES="$fast_lib" NUM_CORES=2 finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log"
  echo "the flow failed, see $work/flow.log" >&2
  exit 1
}

results=$work/results/ihp-sg13g2/trim_search/base
reports=$work/reports/ihp-sg13g2/trim_search/base
logs=$work/logs/ihp-sg13g2/trim_search/base
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || { echo "the flow left no $file" >&2; exit 1; }
done

# detailed routing writes one entry a violation that remains, and its log counts them after each iteration
reported=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
logged=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$' || true)
[ -n "$logged" ] && [ "$logged" = "$reported" ] || {
  echo "the route report holds ${reported:-no} violations and its log ${logged:-none}" >&2
  exit 1
}
echo "route_violations = $reported"
grep -h 'Design area' "$logs/6_report.log" | tail -n 1
awk '$1 == "Total" { print "flow elapsed", $2, "s" }' "$work/flow.log" | tail -n 1

RESULTS_DIR=$results SLOW_LIB_FILE=$slow_lib FAST_LIB_FILE=$fast_lib \
  openroad -no_init -threads 1 -exit "$root/benches/flow/timing.tcl" > "$work/timing.log" 2>&1 || {
  tail -n 40 "$work/timing.log"
  echo "timing failed, see $work/timing.log" >&2
  exit 1
}
grep -E '^(setup|hold)_slack_ns = ' "$work/timing.log" > "$work/slack.txt" || true
[ "$(wc -l < "$work/slack.txt")" -eq 2 ] || { echo "timing printed no slack" >&2; exit 1; }
cat "$work/slack.txt"
