#!/usr/bin/env bash
# wake_seq testbench on the RTL and on the synthesised netlist
set -euo pipefail

bench=seqbench
source "$(dirname "$0")/icarus.sh"

# run LABEL DESIGN: prints the failure count that the testbench reports
run() {
  local label=$1 design=$2
  compile "$label" "$design" || return 1
  if ! vvp -n "$work/$label.vvp" +label="$label" > "$work/$label.log" 2>&1 \
      || grep -q 'ERROR' "$work/$label.log"; then
    cat "$work/$label.log" >&2
    echo "seqbench: the $label run failed" >&2
    return 1
  fi
  grep -v "^failures_$label = " "$work/$label.log" >&2 || true
  local count
  count=$(sed -n "s/^failures_$label = \([0-9][0-9]*\)\$/\1/p" "$work/$label.log")
  if [[ $(grep -c "^failures_$label = " "$work/$label.log") != 1 || -z $count ]]; then
    echo "seqbench: no failure count in the $label run" >&2
    return 1
  fi
  echo "$count"
}

rtl_failures=$(run rtl rtl/wake_seq.sv)
gate_failures=$(run gates "$netlist")

echo "failures_rtl = $rtl_failures"
echo "failures_gates = $gate_failures"
echo "failures = $((rtl_failures + gate_failures))"
