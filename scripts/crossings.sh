#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

CONFIG=benches/crossings.toml
OUT=${OUT:-build/crossings}
CORNERS=${CORNERS:-"ss_m40c_1v71 ff_125c_1v71 ss_125c_1v71_rclow ff_m40c_1v89_rchigh"}
BENCHES=${BENCHES:-"tank bias_start cp_current fe_out fe_pfd div_offset div_toggle div_ratio cp_pulse model"}

mkdir -p "$OUT"
failed=0

# BENCHES
for corner in $CORNERS; do
  figures="$OUT/figures.$corner.txt"
  : > "$figures"
  for bench in $BENCHES; do
    log="$OUT/$bench.$corner.log"
    echo "signoff sim $CONFIG $bench --corner $corner"
    out="$OUT/sim/$bench.$corner"
    if ! signoff sim "$CONFIG" "$bench" --corner "$corner" --out "$out" > "$log" 2>&1; then
      echo "  failed, see $log"
      echo "$corner $bench.run = failed" >> "$figures"
      failed=1
      continue
    fi
    run="$out/spec/$bench/$corner"
    grep -hE '^[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eE]+$' "$run"/run.log "$run"/command.log "$run"/post.log 2>/dev/null \
      | sed "s/^/$corner $bench./" >> "$figures"
    cp "$out/spec/table.md" "$OUT/$bench.$corner.table.md"
  done

done

echo "figures in $OUT/figures.*.txt"
exit $failed
