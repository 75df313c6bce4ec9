#!/usr/bin/env bash
# test case: an ngspice whose detector step follows a known law in the deck's step limit h,
# 0.5 + 0.01 h + 0.001 h^2 mV with h in ps, and whose RF_IN is 10 + h mV
deck=${@: -1}
h=$(sed -n 's/.*tstepmax=\([0-9.]*\)p.*/\1/p' "$deck" | head -n 1)
[ -n "$h" ] || { echo "no step limit in $deck"; exit 1; }
awk -v h="$h" 'BEGIN { printf "step_mv = %.9f\nrfin_mv = %.3f\nrise_us = 0.1\nfall_us = -1\n", 0.5 + 0.01 * h + 0.001 * h * h, 10 + h }'
