#!/usr/bin/env bash
# The preamplifier's bench measurement against stand-in amplifiers with known answers
set -uo pipefail
cd "$(dirname "$0")/.."

bench=preamp_gain
out=build/tests/blocks_preamp
mkdir -p "$out"
passed=0
failed=0

for case in tests/cases/${bench}_*.spice; do
  name=$(basename "$case" .spice)
  deck="$out/$name.sp"
  {
    head -n 1 benches/$bench.sp
    echo ".param vdd = 1.8"
    echo ".include $PWD/$case"
    tail -n +2 benches/$bench.sp | grep -v '^\.include \$ROOT/'
  } > "$deck"
  ( cd "$out" && timeout 120 ngspice -b "$name.sp" > "$name.log" 2>&1 )
  rc=$?

  ok=1
  grep -q '^\* expect: ' "$case" || { ok=0; echo "  $name: no expected figure"; }
  while read -r _ _ figure _ value tol; do
    got=$(sed -n "s/^$figure = //p" "$out/$name.log" | tail -n 1)
    if [ -z "$got" ]; then
      ok=0; echo "  $name: $figure not printed (ngspice exit $rc)"
    elif ! awk -v g="$got" -v v="$value" -v t="$tol" 'BEGIN { d = g - v; if (d < 0) d = -d; exit !(d <= t) }'; then
      ok=0; echo "  $name: $figure = $got, expected $value +- $tol"
    fi
  done < <(grep '^\* expect: [a-z_0-9]* = ' "$case")
  while read -r _ _ _ figure; do
    if grep -q "^$figure = " "$out/$name.log"; then
      ok=0; echo "  $name: $figure printed for a broken input"
    fi
    [ $rc -ne 0 ] || { ok=0; echo "  $name: ngspice exited 0 on a broken input"; }
  done < <(grep '^\* expect: missing ' "$case")

  if [ $ok -eq 1 ]; then
    echo "PASS $name"; passed=$((passed + 1))
  else
    echo "FAIL $name (log: $out/$name.log)"; failed=$((failed + 1))
  fi
done

echo "blocks_preamp: $passed passed, $failed failed"
[ $failed -eq 0 ]
