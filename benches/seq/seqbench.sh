#!/usr/bin/env bash
# wake_seq testbench on the RTL and on the synthesised netlist
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"

work=${SIGNOFF_DIR:-$(mktemp -d /tmp/seqbench.XXXXXX)}
mkdir -p "$work"

cells=(
  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"
)
netlist=build/seq/wake_seq.v

# Icarus before version 13 leaves the cell models' delayed timing-check nets undriven, so the
# clock gate and every flop would stay unknown.
banner=$(iverilog -V 2> /dev/null | head -n 1 || true)
version=$(sed -n 's/^Icarus Verilog version \([0-9][0-9]*\)\..*/\1/p' <<< "$banner")
if [[ -z $version || $version -lt 13 ]]; then
  echo "seqbench: needs Icarus Verilog 13 or later, found '${version:-none}'" >&2
  exit 1
fi

for file in "${cells[@]}" rtl/wake_seq.sv; do
  [[ -f $file ]] || { echo "seqbench: $file is missing" >&2; exit 1; }
done
if [[ ! -f $netlist ]]; then
  echo "seqbench: $netlist is missing, build it with make seq" >&2
  exit 1
fi

# run LABEL DESIGN: prints the failure count that the testbench reports
run() {
  local label=$1 design=$2
  # The cell models draw many warnings from Icarus, so they go to a log.
  if ! iverilog -g2012 -Wall -o "$work/$label.vvp" -s seqbench \
      benches/seq/seqbench.sv "$design" "${cells[@]}" 2> "$work/$label.compile.log"; then
    grep -i -E 'error|failed' "$work/$label.compile.log" >&2 \
      || tail -n 20 "$work/$label.compile.log" >&2
    echo "seqbench: compiling the $label failed" >&2
    return 1
  fi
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
