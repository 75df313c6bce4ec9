#!/usr/bin/env bash
# The drawn blocks' own benches (benches/sampler_hold.sp, benches/latch_decide.sp) against
# stand-in circuits with known answers
#
# Each case in tests/cases/blocks_*.sp names its bench ("* bench: NAME") and the figures it
# must give ("* expect: NAME = VALUE TOLERANCE"), or "* expect: missing NAME" for a figure
# that a broken circuit must not produce. The deck is the bench as signoff runs it, with the
# case's stand-in in place of the cell and vdd = vccd = 1.8.
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/tests/blocks
mkdir -p "$out"
passed=0
failed=0

for case in tests/cases/blocks_*.sp; do
  name=$(basename "$case" .sp)
  bench=$(sed -n 's/^\* bench: *//p' "$case")
  if [ -z "$bench" ] || [ ! -f "benches/$bench.sp" ]; then
    echo "FAIL $name: no bench named"
    failed=$((failed + 1)); continue
  fi
  deck="$out/$name.sp"
  {
    head -n 1 "benches/$bench.sp"
    echo ".param vdd = 1.8"
    echo ".param vccd = 1.8"
    echo ".include $PWD/$case"
    tail -n +2 "benches/$bench.sp"
  } > "$deck"
  ( cd "$out" && timeout 300 ngspice -b "$name.sp" > "$name.log" 2>&1 )
  rc=$?
  ok=1
  if ! grep -q '^\* expect: ' "$case"; then
    ok=0; echo "  $name: no expected figure"
  fi
  while read -r _ _ figure _ value tol; do
    got=$(sed -n "s/^$figure = //p" "$out/$name.log" | tail -n 1)
    if [ -z "$got" ]; then
      ok=0; echo "  $name: $figure not printed (ngspice exit $rc)"
    elif ! awk -v g="$got" -v v="$value" -v t="$tol" 'BEGIN { d = g - v; if (d < 0) d = -d; exit !(d <= t) }'; then
      ok=0; echo "  $name: $figure = $got, expected $value +- $tol"
    fi
  done < <(grep '^\* expect: [a-z_]* = ' "$case")
  while read -r _ _ _ figure; do
    if grep -q "^$figure = " "$out/$name.log"; then
      ok=0; echo "  $name: $figure printed for a broken input"
    fi
  done < <(grep '^\* expect: missing ' "$case")
  if [ $ok -eq 1 ]; then
    echo "PASS $name"; passed=$((passed + 1))
  else
    echo "FAIL $name (log: $out/$name.log)"; failed=$((failed + 1))
  fi
done

echo "blocks: $passed passed, $failed failed"
[ $failed -eq 0 ]
