#!/usr/bin/env bash
# Generated sources equal what their generators type out now
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/tests/generated
mkdir -p "$out"
passed=0
failed=0
python3 scripts/trim_dac_sch.py "$out/trim_dac.sch"
if cmp -s "$out/trim_dac.sch" xschem/trim_dac.sch; then
  echo "PASS xschem/trim_dac.sch"; passed=$((passed + 1))
else
  echo "FAIL xschem/trim_dac.sch differs from scripts/trim_dac_sch.py"; failed=$((failed + 1))
fi
echo "generated: $passed passed, $failed failed"
[ $failed -eq 0 ]
