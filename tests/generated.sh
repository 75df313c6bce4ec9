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

# an option is refused, and no file named after it is written
if (cd "$out" && ! python3 ../../../scripts/trim_dac_sch.py --help 2>/dev/null && [ ! -e --help ]); then
  echo "PASS trim_dac_sch.py refuses an option"; passed=$((passed + 1))
else
  echo "FAIL trim_dac_sch.py took an option as its output"; failed=$((failed + 1))
fi

echo "generated: $passed passed, $failed failed"
[ $failed -eq 0 ]
