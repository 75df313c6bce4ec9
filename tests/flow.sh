#!/usr/bin/env bash
# Figures of scripts/flow.sh from report snippets and stand-in netlists, without the flow
#
# A report case (tests/cases/flow_*.txt) holds the four reports that the script reads, each
# after a line "=== FILE". A deck case (tests/cases/flow_leakage_*.spice) is a stand-in for
# the routed netlist under flow/leakage.sp, read with the reports of flow_known.txt. Each
# names the figures it must give ("* expect: NAME = VALUE TOLERANCE") or "* expect: fail".
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/tests/flow
rm -rf "$out"
mkdir -p "$out"
passed=0
failed=0
misses=$(grep -v '^#' tests/known_misses 2>/dev/null | awk '{print $1}')

unpack() {
  awk -v dir="$2" '/^=== / { file = dir "/" $2; printf "" > file; next } file { print > file }' "$1"
}

judge() {
  local name=$1 case=$2 dir=$3 ok=1 status
  bash scripts/flow.sh --figures "$dir" > "$dir.out" 2>&1
  status=$?
  if grep -q '^\* expect: fail' "$case"; then
    if [ $status -eq 0 ]; then
      ok=0; echo "  $name: passed a broken input"
    fi
    if grep -qE '^[a-z_]+ = ' "$dir.out"; then
      ok=0; echo "  $name: printed a figure for a broken input"
    fi
  elif ! grep -q '^\* expect: [a-z_]* = ' "$case"; then
    ok=0; echo "  $name: no expected figure"
  else
    [ $status -eq 0 ] || { ok=0; echo "  $name: exit $status"; }
    while read -r _ _ figure _ value tolerance; do
      got=$(sed -n "s/^$figure = //p" "$dir.out")
      if [ -z "$got" ]; then
        ok=0; echo "  $name: $figure not printed"
      elif ! awk -v g="$got" -v v="$value" -v t="$tolerance" \
          'BEGIN { d = g - v; if (d < 0) d = -d; exit !(d <= t) }'; then
        ok=0; echo "  $name: $figure = $got, expected $value +- $tolerance"
      fi
    done < <(grep '^\* expect: [a-z_]* = ' "$case")
  fi
  if [ $ok -eq 1 ]; then
    echo "PASS $name"; passed=$((passed + 1))
  elif echo "$misses" | grep -qx "$name"; then
    echo "MISS $name (listed in tests/known_misses)"
  else
    echo "FAIL $name (output: $dir.out)"; failed=$((failed + 1))
  fi
}

# Report cases
for case in tests/cases/flow_*.txt; do
  name=$(basename "$case" .txt)
  mkdir -p "$out/$name"
  unpack "$case" "$out/$name"
  judge "$name" "$case" "$out/$name"
done

# Deck cases
for case in tests/cases/flow_leakage_*.spice; do
  name=$(basename "$case" .spice)
  dir=$out/$name
  mkdir -p "$dir"
  unpack tests/cases/flow_known.txt "$dir"
  rm -f "$dir/leakage.log"
  echo "* no models in a stand-in" > "$dir/models.spice"
  cp "$case" "$dir/routed.spice"
  cp flow/leakage.sp "$dir/leakage.sp"
  ( cd "$dir" && timeout 120 ngspice -b leakage.sp > leakage.log 2>&1 )
  judge "$name" "$case" "$dir"
done

echo "flow: $passed passed, $failed failed"
[ $failed -eq 0 ]
