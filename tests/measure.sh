#!/usr/bin/env bash
# Bench measurements against stand-in circuits with known answers
#
# Each case (tests/cases/measure_*.spice for the macro's benches, blocks_*.sp,
# dac_weights_*.spice, preamp_gain_*.spice, gain_stage_gain_*.spice, bias_startup_*.spice,
# level_shifter_crossing_*.spice and envelope_detector_envelope_*.spice for the drawn blocks'
# own benches) names
# its bench and the figures it must give
# ("* expect: NAME = VALUE TOLERANCE"), or "* expect: missing NAME" for a figure that a
# broken input must not produce. The bench deck is run as it is, with its own circuit includes
# replaced by the case and its measurement includes (benches/include/*_measure.sp) kept, so
# the control-language measurement under test is the product's.
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/tests/measure
mkdir -p "$out"
passed=0
failed=0
missed=0
misses=$(grep -v '^#' tests/known_misses 2>/dev/null | awk '{print $1}')

for case in tests/cases/measure_*.spice tests/cases/blocks_*.sp tests/cases/dac_weights_*.spice \
    tests/cases/preamp_gain_*.spice tests/cases/gain_stage_gain_*.spice tests/cases/model_detector_*.spice \
    tests/cases/model_preamp_*.spice tests/cases/bias_startup_*.spice \
    tests/cases/level_shifter_crossing_*.spice tests/cases/envelope_detector_envelope_*.spice; do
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
    echo ".include $PWD/$case"
    tail -n +2 "benches/$bench.sp" \
      | sed -e "/^\.include \\\$ROOT\/benches\/include\/[a-z_]*_measure\.sp\$/s#\\\$ROOT#$PWD#" \
            -e '/^\.include \$ROOT\//d'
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
  done < <(grep '^\* expect: [a-z_0-9]* = ' "$case")
  while read -r _ _ _ figure; do
    if grep -q "^$figure = " "$out/$name.log"; then
      ok=0; echo "  $name: $figure printed for a broken input"
    fi
  done < <(grep '^\* expect: missing ' "$case")
  if [ $ok -eq 1 ]; then
    echo "PASS $name"; passed=$((passed + 1))
  elif echo "$misses" | grep -qx "$name"; then
    echo "MISS $name (listed in tests/known_misses)"; missed=$((missed + 1))
  else
    echo "FAIL $name (log: $out/$name.log)"; failed=$((failed + 1))
  fi
done

[ $missed -eq 0 ] || echo "measurements: $missed listed misses"
echo "measurements: $passed passed, $failed failed"
[ $failed -eq 0 ]
