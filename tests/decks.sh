#!/usr/bin/env bash
# Stand-alone test decks in tests/cases/*.sp, run with ngspice from the project root
#
# A deck whose first line says "must fail" feeds a broken input and must stop ngspice
# with an error. Every other deck must exit 0 and print no line starting with FAIL.
# The trim_search decks belong to tests/logic.sh and the blocks_* cases to the block suites.
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/tests/decks
mkdir -p "$out"
passed=0
failed=0
# three decks at a time, judged in order afterwards
decks=()
for deck in tests/cases/*.sp; do
  case $(basename "$deck") in trim_search_*|blocks_*) continue ;; esac
  decks+=("$deck")
done

run_deck() {
  local name=$1
  timeout 600 ngspice -b "$out/$name.sp" > "$out/$name.log" 2>&1
  echo $? > "$out/$name.status"
}

for deck in "${decks[@]}"; do
  name=$(basename "$deck" .sp)
  sed "s#\$ROOT#$PWD#g" "$deck" > "$out/$name.sp"
  rm -f "$out/$name.status"
  while [ "$(jobs -rp | wc -l)" -ge 3 ]; do wait -n; done
  run_deck "$name" &
done
wait

for deck in "${decks[@]}"; do
  name=$(basename "$deck" .sp)
  status=$(cat "$out/$name.status" 2>/dev/null || echo 255)
  if head -n 1 "$deck" | grep -q 'must fail'; then
    if [ "$status" -ne 0 ]; then ok=1; else ok=0; fi
  else
    if [ "$status" -eq 0 ] && ! grep -q '^FAIL' "$out/$name.log"; then ok=1; else ok=0; fi
  fi
  if [ $ok -eq 1 ]; then
    echo "PASS $name"; passed=$((passed + 1))
  else
    echo "FAIL $name (exit $status, log: $out/$name.log)"; failed=$((failed + 1))
  fi
done
echo "decks: $passed passed, $failed failed"
[ $failed -eq 0 ]
