#!/usr/bin/env bash
# Compares a cell's xschem netlist at a git revision with the one from the working tree, by netgen:
# the same devices, sizes and connections. Used when a schematic is redrawn without changing its circuit.
# usage: scripts/schematic_compare.sh CELL [REV]   (REV defaults to HEAD)
# Prints netgen's final result and exits 0 only when the circuits match uniquely with no property error
# (netgen compares W times m, L and nf of each device, and a resistor's or capacitor's size) and the same
# .subckt port order, which netgen does not check but every instance relies on.
set -euo pipefail
cell=${1:?usage: schematic_compare.sh CELL [REV]}
rev=${2:-HEAD}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
rc=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
for f in "$rc" "$setup" "cells/$cell.sch"; do
  [ -f "$f" ] || { echo "schematic_compare: missing $f" >&2; exit 2; }
done
out=build/compare/$cell
rm -rf "$out"; mkdir -p "$out/old" "$out/new" "${HOME:?}/.xschem"
git show "$rev:cells/$cell.sch" > "$out/old/$cell.sch"
cp "cells/$cell.sch" "$out/new/$cell.sch"
for side in old new; do
  xschem -n -s -q -x --rcfile "$rc" --tcl 'set top_is_subckt 1; set undo_type memory' \
    -o "$out/$side" "$out/$side/$cell.sch" > "$out/$side/xschem.log" 2>&1
  [ -s "$out/$side/$cell.spice" ] || { echo "schematic_compare: no $side netlist (see $out/$side/xschem.log)" >&2; exit 2; }
done
netgen -batch lvs "$out/old/$cell.spice $cell" "$out/new/$cell.spice $cell" "$setup" "$out/netgen.out" > "$out/netgen.log" 2>&1 || true
result=$(grep -h "^Final result" "$out/netgen.out" | tail -1 || true)
[ -n "$result" ] || { echo "schematic_compare: netgen gave no final result (see $out/netgen.log)" >&2; exit 2; }
devices=$(grep -c '^[Xx]' "$out/new/$cell.spice" || true)
ports_old=$(grep -im1 '^\.subckt' "$out/old/$cell.spice" || true)
ports_new=$(grep -im1 '^\.subckt' "$out/new/$cell.spice" || true)
if [ -z "$ports_old" ] || [ "$ports_old" != "$ports_new" ]; then
  echo "$cell: port order differs: '$ports_old' against '$ports_new'"
  exit 1
fi
props="no property errors"
grep -q "Property errors were found" "$out/netgen.out" && props="property errors (see $out/netgen.out)"
echo "$cell: $rev against working tree, $devices device lines: $result, $props"
case "$result" in
  *"Circuits match uniquely."*) [ "$props" = "no property errors" ] && exit 0 || exit 1 ;;
  *) exit 1 ;;
esac
