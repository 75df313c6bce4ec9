#!/usr/bin/env bash
# scripts/calibration_bench.sh on known dies and noise, both orders of a worst, and broken inputs

set -u
root=$(cd "$(dirname "$0")/.." && pwd)
run=${CALIBRATION_TEST_DIR:-$root/build/tests/calibration}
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

# Parameter folders: the round test parameters at every corner, and the model's own
mkdir -p "$run/round"
for corner in typical slow_cold fast_hot; do
  cp "$cases/calibration_round.params" "$run/round/$corner.params"
done

# Run the script of the project, or of a copy; output in NAME.log, exit status in NAME.status
bench() {
  local name=$1 tree=$2
  shift 2
  mkdir -p "$run/$name"
  (cd "$tree" && env "$@" SIGNOFF_DIR="$run/$name" bash scripts/calibration_bench.sh) \
    > "$run/$name.log" 2> "$run/$name.err"
  echo $? > "$run/$name.status"
}

figure() {
  sed -nE "s/^$2 = (-?[0-9]+(\.[0-9]+)?)\$/\1/p" "$run/$1.log"
}

# True when A lies within TOLERANCE of B
near() {
  awk -v a="$1" -v b="$2" -v t="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(a != "" && d <= t) }'
}

within() {
  awk -v a="$1" -v low="$2" -v high="$3" 'BEGIN { exit !(a != "" && a >= low && a <= high) }'
}

clean() {
  [ "$(cat "$run/$1.status")" -eq 0 ] && [ "$(wc -l < "$run/$1.log")" -eq 15 ]
}

# Known answer without noise: dies spread uniformly over codes 2 to 61 leave residuals
# uniform over one step, so 3 sigma is 0.866 of a 0.5 mV step and no code is far
bench spread "$root" CAL_PARAMS_DIR="$run/round" CAL_NOISE_FILE="$cases/calibration_noise_zero.txt" \
  CAL_WAKEUPS=200
status=0
clean spread || status=1
for corner in typical slow_cold fast_hot; do
  mean=$(figure spread "cal_mean_mv_$corner")
  spread=$(figure spread "cal_spread_mv_$corner")
  far=$(figure spread "cal_far_codes_$corner")
  outside=$(awk '/^die / { r = $NF == "mV" ? $(NF - 1) : $NF; if (r > 0.25 || r < -0.25) n++ }
                 END { print n + 0 }' "$run/spread/calibration_$corner.log")
  trials=$(grep -c '^die ' "$run/spread/calibration_$corner.log")
  near "$mean" 0 0.03 && within "$spread" 0.39 0.47 && [ "$far" = 0 ] && [ "$outside" = 0 ] \
    && [ "$trials" = 200 ] || status=1
  echo "  $corner: mean $mean, 3 sigma $spread, far $far, beyond half a step $outside of $trials"
done
result $status "no noise, 200 spread dies: every residual within half a step, 3 sigma 0.433 mV within 10%"

# Planted constant offsets: every residual known, sigma zero, the figure is the mean
planted() {
  local name=$1 expected=$2
  bench "$name" "$root" CAL_PARAMS_DIR="$run/round" CAL_NOISE_FILE="$cases/calibration_noise_zero.txt" \
    CAL_DIE_FILE="$cases/calibration_dies_$name.txt"
  local status=0 corner
  clean "$name" || status=1
  for corner in typical slow_cold fast_hot; do
    near "$(figure "$name" "cal_mean_mv_$corner")" "$expected" 0.0001 \
      && near "$(figure "$name" "cal_3sigma_mv_$corner")" "$expected" 0.0001 \
      && near "$(figure "$name" "cal_worst_mv_$corner")" "$expected" 0.0001 \
      && near "$(figure "$name" "cal_spread_mv_$corner")" 0 0.0001 || status=1
  done
  result $status "planted die offsets $name: residual $expected mV ($(grep typical "$run/$name.log" | tr '\n' ' '))"
}

planted constant_high 0.15
planted constant_low -0.15

# Both orders of the worst and of the signed 3 sigma. Residuals of -0.20 and +0.15 mV give
# a mean of -0.025 mV and 3 sigma of 0.7425 mV, so the figure is -0.7675 mV.
ordered() {
  local name=$1 worst=$2 picked=$3
  bench "$name" "$root" CAL_PARAMS_DIR="$run/round" CAL_NOISE_FILE="$cases/calibration_noise_zero.txt" \
    CAL_DIE_FILE="$cases/calibration_dies_$name.txt"
  local status=0 corner
  clean "$name" || status=1
  for corner in typical slow_cold fast_hot; do
    near "$(figure "$name" "cal_worst_mv_$corner")" "$worst" 0.0001 \
      && near "$(figure "$name" "cal_3sigma_mv_$corner")" "$picked" 0.0002 || status=1
  done
  result $status "$name: worst $worst mV, figure $picked mV ($(grep typical "$run/$name.log" | tr '\n' ' '))"
}

ordered negative_first -0.20 -0.7675
ordered negative_last -0.20 -0.7675
ordered positive_first 0.20 0.7675
ordered positive_last 0.20 0.7675

# Known answer with noise: dies at a code centre, a quarter step from both trips, end one
# code off on 2 x 2.3% of wake-ups, which gives 3 sigma of 0.32 mV. Half or twice the
# noise would give about 0.01 or 0.84 mV.
yes 0.25 | head -n 200 > "$run/centre_dies.txt"
bench centre "$root" CAL_PARAMS_DIR="$run/round" CAL_NOISE_FILE="$cases/calibration_noise_quarter_step.txt" \
  CAL_DIE_FILE="$run/centre_dies.txt"
status=0
clean centre || status=1
for corner in typical slow_cold fast_hot; do
  spread=$(figure centre "cal_spread_mv_$corner")
  within "$spread" 0.2 0.45 && near "$(figure centre "cal_mean_mv_$corner")" 0 0.05 \
    && [ "$(figure centre "cal_far_codes_$corner")" = 0 ] || status=1
done
result $status "noise of a quarter step at a code centre: 3 sigma near 0.32 mV ($(grep spread "$run/centre.log" | tr '\n' ' '))"

# Each corner gets its own noise and its own parameters
bench corners "$root" CAL_NOISE_FILE="$cases/calibration_noise_distinct.txt" \
  CAL_DIE_FILE="$cases/calibration_dies_constant_high.txt"
status=0
clean corners || status=1
for pair in typical:0.11 slow_cold:0.22 fast_hot:0.33; do
  corner=${pair%%:*}
  step=$(awk '$1 == "step_mv" { printf "%0.5f", $2 }' "$root/model/$corner.params")
  grep -q "^model step $step mV, .* noise used ${pair##*:}000 mV\$" "$run/corners/calibration_$corner.log" \
    || status=1
done
result $status "each corner runs with its own parameters and whole noise"

# Broken inputs stop the script with no figure
broken() {
  local name=$1 what=$2 pattern=$3
  shift 3
  bench "$name" "$root" "$@"
  [ "$(cat "$run/$name.status")" -ne 0 ] && ! grep -q '^cal_' "$run/$name.log" \
    && grep -Eq "$pattern" "$run/$name.err"
  result $? "$what: exit $(cat "$run/$name.status"), $(tail -n 1 "$run/$name.err")"
}

for name in no_fast_hot twice garbled negative unknown; do
  broken "noise_$name" "noise file, $name" 'calibration bench: (no noise|.* twice|unreadable noise|unknown corner)' \
    CAL_NOISE_FILE="$cases/calibration_noise_$name.txt"
done
broken noise_missing "noise file missing" 'noise file .* cannot be read' \
  CAL_NOISE_FILE="$run/nothing.txt"

mkdir -p "$run/short" "$run/garbled"
cp "$run/round/typical.params" "$run/round/fast_hot.params" "$run/short/"
cp "$run/round/"*.params "$run/garbled/"
cp "$cases/calibration_garbled.params" "$run/garbled/slow_cold.params"
broken params_missing "slow_cold parameters missing" 'slow_cold.params cannot be read' \
  CAL_PARAMS_DIR="$run/short" CAL_NOISE_FILE="$cases/calibration_noise_zero.txt"
broken params_garbled "slow_cold parameters garbled" 'slow_cold (exited|reported)' \
  CAL_PARAMS_DIR="$run/garbled" CAL_NOISE_FILE="$cases/calibration_noise_zero.txt"
grep -q 'model: unreadable line' "$run/params_garbled/calibration_slow_cold.log"
result $? "garbled parameters stop the model"

broken dies_missing "die file missing" 'die file .* cannot be read' CAL_DIE_FILE="$run/nothing.txt"
broken dies_garbled "die file garbled" 'typical (exited|reported)' \
  CAL_DIE_FILE="$cases/calibration_dies_garbled.txt"
broken wakeups_one "one wake-up" 'not a count of at least 2' CAL_WAKEUPS=1
broken wakeups_word "wake-ups not a number" 'not a count of at least 2' CAL_WAKEUPS=many

# A bench that loses a figure line, or does not compile, prints nothing
copy() {
  mkdir -p "$run/$1.tree"
  cp -r "$root/rtl" "$root/model" "$root/tb" "$root/scripts" "$run/$1.tree/"
}

copy no_figure
sed -i '/"cal_3sigma_mv = /d' "$run/no_figure.tree/tb/calibration_tb.sv"
if grep -q 'cal_3sigma_mv = ' "$run/no_figure.tree/tb/calibration_tb.sv"; then
  result 1 "bench without its figure line: pattern not removed"
else
  bench no_figure "$run/no_figure.tree" CAL_DIE_FILE="$cases/calibration_dies_constant_high.txt"
  [ "$(cat "$run/no_figure.status")" -ne 0 ] && ! grep -q '^cal_' "$run/no_figure.log" \
    && grep -q 'printed no single cal_3sigma_mv line' "$run/no_figure.err"
  result $? "bench without its figure line: exit $(cat "$run/no_figure.status")"
fi

copy no_model
rm "$run/no_model.tree/model/tavwake_slicer_model.sv"
bench no_model "$run/no_model.tree" CAL_DIE_FILE="$cases/calibration_dies_constant_high.txt"
[ "$(cat "$run/no_model.status")" -ne 0 ] && grep -q 'does not compile' "$run/no_model.err"
result $? "model source missing: exit $(cat "$run/no_model.status")"

echo "calibration: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
