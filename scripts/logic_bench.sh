#!/usr/bin/env bash
# trim_search around the real-number model: self-checking bench and reset test in Icarus

set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_bench}
params=${LOGIC_MODEL_PARAMS:-$root/model/typical.params}
sources="$root/model/tavwake_slicer_model.sv $root/rtl/trim_search.sv"
status=0

mkdir -p "$work"

if [ ! -r "$params" ]; then
  echo "logic bench: model parameters $params cannot be read" >&2
  exit 1
fi

# Compile and run one bench; its figure is printed only from a complete run
run() {
  local top=$1 figure=$2 log=$work/$1.log value
  if ! iverilog -g2012 -Wall -o "$work/$top.vvp" -s "$top" "$root/tb/$top.sv" $sources \
      > "$work/$top.compile.log" 2>&1; then
    cat "$work/$top.compile.log" >&2
    echo "logic bench: $top does not compile" >&2
    return 1
  fi

  # A run takes about 4 s; the limit stops a hung one.
  timeout 300 vvp -n "$work/$top.vvp" "+model_params=$params" +model_seed=1 > "$log" 2>&1
  local code=$?
  if [ "$code" -ne 0 ]; then
    tail -n 20 "$log" >&2
    echo "logic bench: $top exited $code" >&2
    return 1
  fi
  if grep -Eq 'FATAL|ERROR|Error' "$log"; then
    grep -E 'FATAL|ERROR|Error' "$log" >&2
    echo "logic bench: $top reported an error" >&2
    return 1
  fi
  if [ "$(grep -c "^$figure = " "$log")" -ne 1 ] || ! grep -q '\$finish called' "$log"; then
    echo "logic bench: $top printed no single $figure line or did not finish" >&2
    return 1
  fi
  value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log")
  if [ -z "$value" ]; then
    echo "logic bench: $top printed an unreadable $figure line" >&2
    return 1
  fi
  grep '^FAIL' "$log" >&2
  echo "$figure = $value"
}

run logic_model_tb failures || status=1
run logic_reset_tb unknown_outputs || status=1
exit $status
