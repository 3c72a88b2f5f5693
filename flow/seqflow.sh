#!/usr/bin/env bash
# Wake-up sequencer through the stock ORFS flow, timed at the slow and fast corners
set -euo pipefail
export LC_ALL=C

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in make yosys openroad klayout; do
  command -v "$tool" > /dev/null || { echo "seqflow: $tool not found" >&2; exit 1; }
done

run_dir=${SIGNOFF_DIR:-$(mktemp -d /tmp/seqflow.XXXXXX)}
echo "seqflow: working in $run_dir" >&2
work=$run_dir/flow
results=$work/results/ihp-sg13g2/wake_seq/base
reports=$work/reports/ihp-sg13g2/wake_seq/base
logs=$work/logs/ihp-sg13g2/wake_seq/base
rm -rf "$work"
mkdir -p "$work"

fail() {
  echo "seqflow: $*" >&2
  exit 1
}

# The flow runs on two threads, as the machine is shared.
orfs() {
  PLACO_ROOT=$root make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 "$@"
}

start=$(date +%s.%N)

# RTL to routed and extracted layout
if ! orfs finish > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  fail "flow failed, see $work/flow.log"
fi
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.v" \
  "$logs/5_2_route.log"; do
  [[ -s $file ]] || fail "missing or empty $file"
done
# A clean route leaves its DRC report empty, but never absent.
[[ -e $reports/5_route_drc.rpt ]] || fail "missing $reports/5_route_drc.rpt"

# Static timing, one corner loaded at a time
orfs -s print-SLOW_LIB_FILES print-FAST_LIB_FILES > "$work/libraries.txt"
declare -A slack
for corner in slow fast; do
  key=${corner^^}_LIB_FILES
  liberty=$(sed -n "s/^$key: *//p" "$work/libraries.txt")
  [[ -n $liberty ]] || fail "no $key from the flow"

  if ! SEQFLOW_CORNER=$corner SEQFLOW_LIBERTY=$liberty SEQFLOW_RESULTS=$results \
    SEQFLOW_SDC=$root/flow/wake_seq.sdc \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/corner_sta.tcl" \
    > "$work/sta_$corner.log" 2>&1; then
    tail -20 "$work/sta_$corner.log" >&2
    fail "timing at the $corner corner failed, see $work/sta_$corner.log"
  fi

  for check in setup hold gate_setup gate_hold; do
    name=${check}_slack_${corner}_ns
    value=$(sed -n "s/^$name = \(-\?[0-9]\+\.[0-9]\+\)$/\1/p" "$work/sta_$corner.log")
    [[ -n $value ]] || fail "no $name in $work/sta_$corner.log"
    slack[$check,$corner]=$value
    echo "$name = $value"
  done
done

worst() {
  awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f\n", (a < b) ? a : b }'
}
echo "setup_slack_ns = $(worst "${slack[setup,slow]}" "${slack[setup,fast]}")"
echo "hold_slack_ns = $(worst "${slack[hold,slow]}" "${slack[hold,fast]}")"

# Detailed-route DRC
# The router logs its count after every pass, and the last one stands. Its
# report lists one "violation type" line per marker and must agree.
route_violations=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]\+\)\..*/\1/p' \
  "$logs/5_2_route.log" | tail -1)
[[ -n $route_violations ]] || fail "no violation count in $logs/5_2_route.log"
markers=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
[[ $markers == "$route_violations" ]] ||
  fail "route log gives $route_violations violations, $reports/5_route_drc.rpt lists $markers"
echo "route_violations = $route_violations"

# Antenna check after routing, last in the route log
antenna_nets=$(sed -n 's/.*ANT-0002\] Found \([0-9]\+\) net violations\..*/\1/p' \
  "$logs/5_2_route.log" | tail -1)
antenna_pins=$(sed -n 's/.*ANT-0001\] Found \([0-9]\+\) pin violations\..*/\1/p' \
  "$logs/5_2_route.log" | tail -1)
[[ -n $antenna_nets && -n $antenna_pins ]] || fail "no antenna check in $logs/5_2_route.log"
echo "antenna_violations = $antenna_nets"
echo "antenna_pin_violations = $antenna_pins"

# Clock gate in the final netlist
clock_gates=$(grep -c "^ *sg13g2_lgcp_1 " "$results/6_final.v" || true)
echo "clock_gate_cells = $clock_gates"

# Run time
times > "$work/times.txt"
awk -v start="$start" -v stop="$(date +%s.%N)" '
  function seconds(field) { split(field, part, /[ms]/); return part[1] * 60 + part[2] }
  NR == 2 { printf "flow_wall_s = %.0f\nflow_cpu_s = %.0f\n", stop - start, seconds($1) + seconds($2) }
' "$work/times.txt"
