#!/bin/bash
# Runs the comparator bench measures on their known-answer and must-fail cases.
set -u
cd "$(dirname "$0")/cases" || exit 1

failures=0
for deck in comp_*.sp; do
  log=$(mktemp)
  ngspice -b "$deck" > "$log" 2>&1
  status=$?
  case "$deck" in
    *_known.sp|*_swapped.sp)
      if [ $status -eq 0 ] && grep -q "^PASS" "$log"; then
        echo "pass  $deck"
      else
        echo "FAIL  $deck (exit $status)"; failures=$((failures + 1))
      fi ;;
    *)
      # every other case feeds a broken input and must stop ngspice with an error
      if [ $status -ne 0 ]; then
        echo "pass  $deck (refused, exit $status)"
      else
        echo "FAIL  $deck (accepted a broken input)"; failures=$((failures + 1))
      fi ;;
  esac
  rm -f "$log"
done
exit $((failures > 0))
