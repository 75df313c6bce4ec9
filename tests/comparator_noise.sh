#!/usr/bin/env bash
# The comparator noise benches' measurements against a behavioural stand-in
#
# Each case (tests/cases/comparator_noise_*.spice and step_noise_*.spice) names its bench
# and the figures it must give ("* expect: NAME = VALUE TOLERANCE"), or "* expect: missing
# NAME" for a figure that a broken input must not produce, and sets the parameters of the
# stand-in in tests/cases/noise_stand_in.spice. The bench deck runs as it is, with its
# circuit includes dropped and the device noise replaced by the stand-in's own, which
# tests/cases/noise_stand_in_on.spice switches on where the bench injects its noise.
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/tests/comparator_noise
mkdir -p "$out"
passed=0
failed=0

for case in tests/cases/comparator_noise_*.spice tests/cases/step_noise_*.spice; do
  name=$(basename "${case%.*}")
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
    echo ".include $PWD/tests/cases/noise_stand_in.spice"
    echo ".include $PWD/$case"
    tail -n +2 "benches/$bench.sp" \
      | sed -e "s#^\.include \\\$ROOT/benches/include/comparator_noise_devices\.sp\$#.include $PWD/tests/cases/noise_stand_in_on.spice#" \
            -e '/^\.include \$ROOT\//d'
  } > "$deck"
  ( cd "$out" && timeout 120 ngspice -b "$name.sp" > "$name.log" 2>&1 )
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
  done < <(grep '^\* expect: [a-z_0-9]* = ' "$case")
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

echo "comparator_noise: $passed passed, $failed failed"
[ $failed -eq 0 ]
