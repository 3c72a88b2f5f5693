#!/usr/bin/env bash
# wake_seq reset test on the RTL and on the synthesised netlist
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"

work=${SIGNOFF_DIR:-$(mktemp -d /tmp/seqreset.XXXXXX)}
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
  echo "seqreset: needs Icarus Verilog 13 or later, found '${version:-none}'" >&2
  exit 1
fi
# case name, supply ramp, PD level
cases=(
  "por_pd_high 0 1"
  "por_pd_low 0 0"
  "ramp_pd_high 1 1"
  "ramp_pd_low 1 0"
)

for file in "${cells[@]}" rtl/wake_seq.sv; do
  [[ -f $file ]] || { echo "seqreset: $file is missing" >&2; exit 1; }
done
if [[ ! -f $netlist ]]; then
  echo "seqreset: $netlist is missing, build it with make seq" >&2
  exit 1
fi

total=0
for label in rtl gates; do
  design=rtl/wake_seq.sv
  [[ $label == gates ]] && design=$netlist

  # The cell models draw many warnings from Icarus, so they go to a log.
  if ! iverilog -g2012 -Wall -o "$work/$label.vvp" -s seqreset \
      benches/seq/seqreset.sv "$design" "${cells[@]}" 2> "$work/$label.compile.log"; then
    grep -i -E 'error|failed' "$work/$label.compile.log" >&2 \
      || tail -n 20 "$work/$label.compile.log" >&2
    echo "seqreset: compiling the $label failed" >&2
    exit 1
  fi

  for entry in "${cases[@]}"; do
    read -r name ramp pd <<< "$entry"
    log=$work/$label.$name.log
    if ! vvp -n "$work/$label.vvp" +ramp="$ramp" +pd="$pd" > "$log" 2>&1 \
        || grep -q 'ERROR' "$log"; then
      cat "$log" >&2
      echo "seqreset: the $label run of $name failed" >&2
      exit 1
    fi
    samples=$(sed -n 's/^samples = \([0-9][0-9]*\)$/\1/p' "$log")
    count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log")
    if [[ -z $samples || -z $count || $samples == 0 ]]; then
      cat "$log" >&2
      echo "seqreset: no sample or unknown count in the $label run of $name" >&2
      exit 1
    fi
    sed -n "s/^seqreset: /  $label $name: /p" "$log"
    total=$((total + count))
  done
done

echo "unknown_outputs = $total"
