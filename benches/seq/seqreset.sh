#!/usr/bin/env bash
# wake_seq reset test on the RTL and on the synthesised netlist
set -euo pipefail

bench=seqreset
source "$(dirname "$0")/icarus.sh"

# case name, supply ramp, PD level, MODE in the first and second half of the reset (x for
# never driven), woken in single-branch mode before the reset
cases=(
  "por_pd_high 0 1 0 0 0"
  "por_pd_low 0 0 0 0 0"
  "ramp_pd_high 1 1 0 0 0"
  "ramp_pd_low 1 0 0 0 0"
  "por_pd_high_mode_high 0 1 1 1 0"
  "por_pd_low_mode_high 0 0 1 1 0"
  "ramp_pd_high_mode_high 1 1 1 1 0"
  "ramp_pd_low_mode_high 1 0 1 1 0"
  "por_pd_low_mode_rises 0 0 0 1 0"
  "por_pd_low_mode_falls 0 0 1 0 0"
  "ramp_pd_high_mode_unknown 1 1 x x 0"
  "awake_pd_low_mode_high 0 0 1 1 1"
  "awake_pd_low_mode_falls 0 0 1 0 1"
  "awake_pd_low_mode_low 0 0 0 0 1"
  "awake_pd_high_mode_rises 0 1 0 1 1"
)

total=0
for label in rtl gates; do
  design=rtl/wake_seq.sv
  [[ $label == gates ]] && design=$netlist

  compile "$label" "$design"

  for entry in "${cases[@]}"; do
    read -r name ramp pd mode_first mode_second awake <<< "$entry"
    log=$work/$label.$name.log
    if ! vvp -n "$work/$label.vvp" +ramp="$ramp" +pd="$pd" +mode_first="$mode_first" \
        +mode_second="$mode_second" +awake="$awake" > "$log" 2>&1 \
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
