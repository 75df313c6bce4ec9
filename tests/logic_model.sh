#!/usr/bin/env bash
# scripts/logic_bench.sh on the RTL, on patched copies of it, and on broken inputs

set -u
root=$(cd "$(dirname "$0")/.." && pwd)
run=${LOGIC_MODEL_TEST_DIR:-$root/build/tests/logic_model}
cases=$root/tests/cases
passed=0
failed=0

rm -rf "$run"
mkdir -p "$run"

result() {
  if [ "$1" -eq 0 ]; then
    passed=$((passed + 1))
    echo "pass: $2"
  else
    failed=$((failed + 1))
    echo "FAIL: $2"
  fi
}

# A copy of the sources the script reads, with an optional patch for patch -p1
copy() {
  local name=$1 patch=${2:-}
  mkdir -p "$run/$name"
  cp -r "$root/rtl" "$root/model" "$root/tb" "$root/scripts" "$run/$name/"
  if [ -n "$patch" ]; then
    patch -s -p1 -d "$run/$name" < "$patch" || return 1
  fi
}

# Run the script of a copy; its output goes to NAME.log, its exit status to NAME.status
bench() {
  local name=$1
  shift
  (cd "$run/$name" && env "$@" SIGNOFF_DIR="$run/$name/work" bash scripts/logic_bench.sh) \
    > "$run/$name.log" 2> "$run/$name.err"
  echo $? > "$run/$name.status"
}

figure() {
  sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$run/$1.log"
}

# The real RTL
copy clean
bench clean
[ "$(cat "$run/clean.status")" -eq 0 ] && [ "$(figure clean failures)" = 0 ] \
  && [ "$(figure clean unknown_outputs)" = 0 ] && [ "$(wc -l < "$run/clean.log")" -eq 2 ]
result $? "bench and reset test pass on the trim_search RTL ($(tr '\n' ' ' < "$run/clean.log"))"

# The bench's checks hold where they should: ideal codes, saturation and the abort
for message in 'sweep [0-9.]* mV thr 0: trim 63, expected 63' \
               'threshold 15.000 mV thr 3: trim 63, expected 63' \
               'threshold 17.000 mV thr 3: trim 63, expected 63' \
               'below range -17.000 mV thr 0: trim 0, expected 0' \
               'pd mid-search: outputs at reset at once' \
               'wake-up 3 gives the code of wake-up 1'; do
  grep -q "^pass: $message" "$run/clean/work/logic_model_tb.log"
  result $? "clean bench reports \"$message\""
done

# Mutants of the RTL, each caught with its own message
mutant() {
  local name=$1 figure_name=$2 pattern=$3
  local value
  if ! copy "$name" "$cases/logic_model_$name.patch"; then
    result 1 "mutant $name: patch does not apply"
    return
  fi
  bench "$name"
  value=$(figure "$name" "$figure_name")
  [ -n "$value" ] && [ "$value" -gt 0 ] && [ "$(cat "$run/$name.status")" -eq 0 ] \
    && grep -Eq "$pattern" "$run/$name.err"
  result $? "mutant $name: $figure_name = ${value:-none}"
}

mutant decision_sign failures 'FAIL .*sweep .*trim [0-9]+, expected'
mutant ready_with_last_trial failures 'FAIL .*exactly one data decision .*\(0 seen\)'
mutant trial_left failures 'FAIL .*ready rises within 100 clocks of release'
mutant ready_unreset unknown_outputs 'FAIL .*outputs at reset before release \(ready 1,'
grep -q '^unknown in power-down (dout ready search trim5..0): 010000000$' \
  "$run/ready_unreset/work/logic_reset_tb.log"
result $? "mutant ready_unreset: READY alone unknown in power-down"

# The planted fault of the sign-off configuration
name=fault_saturate_bit5
if copy "$name" "$root/tests/faults/trim_search_saturate_bit5.patch"; then
  bench "$name"
  value=$(figure "$name" failures)
  [ -n "$value" ] && [ "$value" -gt 0 ] && grep -q 'sweep 0.232 mV thr 0: trim 63, expected 32' "$run/$name.err"
  result $? "planted fault saturate_bit5: failures = ${value:-none}"
else
  result 1 "planted fault saturate_bit5: patch does not apply"
fi

# Broken inputs stop the script with no figure of the broken bench
broken() {
  local name=$1 what=$2 pattern=$3
  shift 3
  bench "$name" "$@"
  [ "$(cat "$run/$name.status")" -ne 0 ] && ! grep -q '^failures = 0$' "$run/$name.log" \
    && grep -Eq "$pattern" "$run/$name.err"
  result $? "$what: exit $(cat "$run/$name.status"), figures: $(tr '\n' ' ' < "$run/$name.log")"
}

copy missing_params
broken missing_params "missing parameter file" 'cannot be read' \
  LOGIC_MODEL_PARAMS="$run/nothing.params"
copy short_params
broken short_params "parameter file short of a line" 'model: parameters missing' \
  LOGIC_MODEL_PARAMS="$cases/model_params_short.params"
if copy broken_source "$cases/logic_model_broken_source.patch"; then
  broken broken_source "trim_search that does not compile" 'logic_model_tb does not compile'
else
  result 1 "broken source: patch does not apply"
fi
copy missing_model
rm "$run/missing_model/model/tavwake_slicer_model.sv"
broken missing_model "model source missing" 'does not compile'

# A bench that stops early prints nothing for it
copy no_finish
sed -i 's/^    \$display("failures = %0d", failures);$/    $fatal(1, "stopped");/' \
  "$run/no_finish/tb/logic_model_tb.sv"
if grep -q 'fatal(1, "stopped")' "$run/no_finish/tb/logic_model_tb.sv"; then
  broken no_finish "bench ending in \$fatal" 'logic_model_tb exited 1'
else
  result 1 "bench ending in \$fatal: pattern not found in the bench"
fi

# DOUT low in power-down, also when pd follows a rising edge by less than the decision
# delay (listed miss: the model's delayed decision still lands after pd)
top=logic_model_pd_after_edge_tb
iverilog -g2012 -Wall -o "$run/$top.vvp" -s "$top" "$cases/$top.sv" \
  "$root/model/tavwake_slicer_model.sv" "$root/rtl/trim_search.sv" > "$run/$top.log" 2>&1 \
  && vvp -n "$run/$top.vvp" "+model_params=$root/model/typical.params" >> "$run/$top.log" 2>&1
status=$?
grep -qx 'dout_not_low_in_pd_ns = 0' "$run/$top.log"
result $((status | $?)) "dout low while pd is high, pd 10 ns after a rising edge ($(grep '^dout_not' "$run/$top.log"))"

echo "logic_model: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
