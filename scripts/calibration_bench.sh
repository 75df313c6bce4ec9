#!/usr/bin/env bash
# trim_search calibration trials around the model at each corner, with the whole noise

set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/calibration_bench}
params_dir=${CAL_PARAMS_DIR:-$root/model}
noise_file=${CAL_NOISE_FILE:-$root/model/whole_noise.txt}
wakeups=${CAL_WAKEUPS:-500}
die_file=${CAL_DIE_FILE:-}
corners="typical slow_cold fast_hot"
top=calibration_tb
figures="residual_mean_mv residual_3sigma_mv worst_residual_mv cal_3sigma_mv far_codes"
number='-?[0-9]+(\.[0-9]+)?'

mkdir -p "$work"

fail() {
  echo "calibration bench: $*" >&2
  exit 1
}

# Whole noise, each corner exactly once
[ -r "$noise_file" ] || fail "noise file $noise_file cannot be read"
declare -A noise
while read -r name value extra; do
  case "$name" in ''|'#'*) continue ;; esac
  [ -z "${extra:-}" ] || fail "extra field on the line of $name in $noise_file"
  case " $corners " in *" $name "*) ;; *) fail "unknown corner $name in $noise_file" ;; esac
  [ -z "${noise[$name]:-}" ] || fail "$name given twice in $noise_file"
  [[ "$value" =~ ^[0-9]+(\.[0-9]+)?$ ]] || fail "unreadable noise '$value' for $name in $noise_file"
  noise[$name]=$value
done < "$noise_file"
for corner in $corners; do
  [ -n "${noise[$corner]:-}" ] || fail "no noise for $corner in $noise_file"
done

[[ "$wakeups" =~ ^[0-9]+$ ]] && [ "$wakeups" -ge 2 ] || fail "CAL_WAKEUPS=$wakeups is not a count of at least 2"
if [ -n "$die_file" ]; then
  [ -r "$die_file" ] || fail "die file $die_file cannot be read"
  dies="+die_file=$die_file"
else
  dies="+wakeups=$wakeups +die_seed=7"
fi

if ! iverilog -g2012 -Wall -o "$work/$top.vvp" -s "$top" "$root/tb/$top.sv" \
    "$root/model/tavwake_slicer_model.sv" "$root/rtl/trim_search.sv" > "$work/$top.compile.log" 2>&1; then
  cat "$work/$top.compile.log" >&2
  fail "$top does not compile"
fi

# One run a corner; its figures are printed only once every corner has run clean
declare -A result
for corner in $corners; do
  params=$params_dir/$corner.params
  log=$work/calibration_$corner.log
  [ -r "$params" ] || fail "model parameters $params cannot be read"

  # 500 wake-ups take about 8 s; the limit stops a hung run.
  timeout 300 vvp -n "$work/$top.vvp" "+model_params=$params" +model_seed=1 \
    "+whole_noise_mv=${noise[$corner]}" $dies > "$log" 2>&1
  code=$?
  if [ "$code" -ne 0 ]; then
    tail -n 20 "$log" >&2
    fail "$corner exited $code"
  fi
  if grep -Eq 'FATAL|ERROR|Error' "$log" || ! grep -q '\$finish called' "$log"; then
    grep -E 'FATAL|ERROR|Error' "$log" >&2
    fail "$corner reported an error or did not finish"
  fi
  for figure in $figures; do
    [ "$(grep -c "^$figure = " "$log")" -eq 1 ] || fail "$corner printed no single $figure line"
    value=$(sed -nE "s/^$figure = ($number)\$/\1/p" "$log")
    [ -n "$value" ] || fail "$corner printed an unreadable $figure line"
    result[$corner.$figure]=$value
  done
done

for corner in $corners; do
  echo "cal_3sigma_mv_$corner = ${result[$corner.cal_3sigma_mv]}"
  echo "cal_mean_mv_$corner = ${result[$corner.residual_mean_mv]}"
  echo "cal_spread_mv_$corner = ${result[$corner.residual_3sigma_mv]}"
  echo "cal_worst_mv_$corner = ${result[$corner.worst_residual_mv]}"
  echo "cal_far_codes_$corner = ${result[$corner.far_codes]}"
done
