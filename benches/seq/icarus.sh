# Setup shared by the sequencer's Icarus benches, sourced with bench set to the bench's name:
# the run folder, the kit's cell models and the gate netlist, each checked to be there.
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"

work=${SIGNOFF_DIR:-$(mktemp -d "/tmp/$bench.XXXXXX")}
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
  echo "$bench: needs Icarus Verilog 13 or later, found '${version:-none}'" >&2
  exit 1
fi

for file in "${cells[@]}" rtl/wake_seq.sv; do
  [[ -f $file ]] || { echo "$bench: $file is missing" >&2; exit 1; }
done
if [[ ! -f $netlist ]]; then
  echo "$bench: $netlist is missing, build it with make seq" >&2
  exit 1
fi

# compile LABEL DESIGN: the bench's testbench with DESIGN into $work/LABEL.vvp
compile() {
  local label=$1 design=$2
  # The cell models draw many warnings from Icarus, so they go to a log.
  if ! iverilog -g2012 -Wall -o "$work/$label.vvp" -s "$bench" \
      "benches/seq/$bench.sv" "$design" "${cells[@]}" 2> "$work/$label.compile.log"; then
    grep -i -E 'error|failed' "$work/$label.compile.log" >&2 \
      || tail -n 20 "$work/$label.compile.log" >&2
    echo "$bench: compiling the $label failed" >&2
    return 1
  fi
}
