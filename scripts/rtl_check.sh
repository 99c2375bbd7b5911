#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
export TMPDIR=/tmp

top=spectrumpair_ctrl
out=build/rtl
lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

fail() {
  echo "rtl_check: FAIL: $*" >&2
  exit 1
}

for tool in verilator yosys awk; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -f "$lib" ] || fail "missing Liberty file $lib"
shopt -s nullglob
sources=(rtl/*.sv)
[ ${#sources[@]} -gt 0 ] || fail "no sources in rtl/"
mkdir -p "$out"

# LINT
verilator --lint-only -Wall --top-module "$top" "${sources[@]}" > "$out/lint.log" 2>&1 \
  || { cat "$out/lint.log" >&2; fail "verilator lint"; }
echo "lint: clean (verilator -Wall)"

# LATCH CELLS OF THE LIBRARY
latches=$(awk '/^[ \t]*cell[ \t]*\(/ { gsub(/.*cell[ \t]*\([ \t]*"?|"?[ \t]*\).*/, ""); cell = $0 }
               /^[ \t]*latch[ \t]*\(/ { printf "t:%s ", cell }' "$lib")
[ -n "$latches" ] || fail "no latch cells found in $lib"

# SYNTHESIS
# The stock flow never places lpflow or probe cells, so they are kept out here too.
dont_use="-dont_use *lpflow* -dont_use *probe*"
yosys -q -l "$out/yosys.log" -p "
  read_slang ${sources[*]} --top $top
  synth -top $top -flatten
  dfflibmap $dont_use -liberty $lib
  abc $dont_use -liberty $lib
  opt_clean
  tee -q -o $out/stat.txt stat -liberty $lib
  write_verilog -noattr $out/$top.v
  select -assert-none t:* t:sky130_fd_sc_hd__* %d
  select -assert-none $latches
  tee -q -o $out/count.txt select -count t:*
" > /dev/null 2>&1 || { tail -20 "$out/yosys.log" >&2; fail "synthesis, or an unmapped or latch cell in the netlist"; }

cells=$(grep -o '[0-9]\+ objects' "$out/count.txt" | grep -o '[0-9]\+') || fail "no cell count"
[ "$cells" -gt 0 ] || fail "empty netlist"
flops=$(grep -c '^ *sky130_fd_sc_hd__df' "$out/$top.v" || true)
echo "synthesis: $cells cells ($flops flip-flops), no latch, no unmapped cell"
