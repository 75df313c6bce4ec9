#!/usr/bin/env bash
# Input noise bench on stand-in cells, the S-curve scatter script, and the wire estimates
# that the latch benches copy
#
# Each case (tests/cases/input_noise_*.spice) is the cell netlist for scripts/input_noise.sh
# and names the figures it must give ("* expect: NAME = VALUE TOLERANCE"), or
# "* expect: missing NAME" for a figure that a broken input must not produce, in which case
# the command must also fail. The command runs in a copy of the project where the latch's
# device noise is left out, because the stand-in latch draws its own offset. The stand-in
# corner asks for 40 decisions a level, so that the S-curve's own scatter (about 8%) sits
# well inside the tolerances.
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/tests/noise
rm -rf "$out"
mkdir -p "$out"
passed=0
failed=0

result() {
  if [ "$1" -eq 0 ]; then
    echo "PASS $2"; passed=$((passed + 1))
  else
    echo "FAIL $2"; failed=$((failed + 1))
  fi
}

# Wire estimates. A bench that loads SP and SN as the comparator does must carry its values.
for bench in latch_noise latch_decide; do
  ok=0
  for wire in cw_outp cw_outn cw_sp cw_sn cw_lclk cw_decided; do
    expected=$(awk -v name=$wire 'tolower($1) == name { print $4 }' spice/comparator.spice)
    got=$(awk -v name=$wire 'tolower($1) == name { print $4 }' "benches/$bench.sp")
    if [ -z "$expected" ] || [ "$got" != "$expected" ]; then
      echo "  $bench: $wire is '$got', the comparator has '$expected'"
      ok=1
    fi
  done
  result $ok "wires_$bench"
done

# S-curve scatter. With a sigma far below the spacing only the level at the trip point
# reads p = 1/2, whose term has variance 1/720 at 10 decisions, so the scatter is
# sqrt(pi/720) times that level's width: 0.9333 mV at the centre, 1.0667 mV one level up.
scatter_case() {
  local name=$1 expected=$2
  shift 2
  got=$(python3 scripts/scurve_scatter.py "$@" 2>/dev/null | sed -n 's/^scatter_mv = //p')
  if [ -n "$expected" ]; then
    awk -v g="$got" -v v="$expected" 'BEGIN { d = g - v; if (d < 0) d = -d; exit !(g != "" && d <= 1e-4) }'
  else
    [ -z "$got" ]
  fi
  result $? "$name"
}
scatter_case scatter_centre 0.06165 --sigma-mv 0.001 --trip-mv 0 --repeats 10
scatter_case scatter_off_centre 0.07047 --sigma-mv 0.001 --trip-mv 0.9333333 --repeats 10
scatter_case scatter_no_sigma ""
scatter_case scatter_garbled_sigma "" --sigma-mv three

# copy of the project with the stand-in noise devices
root=$out/root
mkdir -p "$root/scripts" "$root/benches/include" "$root/spice"
cp scripts/input_noise.sh "$root/scripts/"
cp benches/input_noise_track.sp benches/latch_noise.sp "$root/benches/"
cp benches/include/noise_measure.sp "$root/benches/include/"
cp spice/comparator.spice "$root/spice/"
echo "* latch device noise left out for the stand-in cells" > "$root/benches/include/latch_noise_devices.sp"
cat > "$out/header.spice" <<'HEADER'
* stand-in corner
.option seed=1
.temp 27
.param vdd=1.8
.param vccd=1.8
.param repeats=40
HEADER

for case in tests/cases/input_noise_*.spice; do
  name=$(basename "$case" .spice)
  dir=$PWD/$out/$name
  mkdir -p "$dir"
  SIGNOFF_HEADER=$PWD/$out/header.spice SIGNOFF_NETLIST=$PWD/$case SIGNOFF_DIR=$dir \
    INPUT_NOISE_TIMEOUT_S=300 bash "$root/scripts/input_noise.sh" > "$dir/figures.log" 2>&1
  rc=$?
  ok=0
  if ! grep -q '^\* expect: ' "$case"; then
    ok=1; echo "  $name: no expected figure"
  fi
  while read -r _ _ figure _ value tol; do
    got=$(sed -n "s/^$figure = //p" "$dir/figures.log" | tail -n 1)
    if [ -z "$got" ]; then
      ok=1; echo "  $name: $figure not printed (exit $rc)"
    elif ! awk -v g="$got" -v v="$value" -v t="$tol" 'BEGIN { d = g - v; if (d < 0) d = -d; exit !(d <= t) }'; then
      ok=1; echo "  $name: $figure = $got, expected $value +- $tol"
    fi
  done < <(grep '^\* expect: [a-z_0-9]* = ' "$case")
  if grep -q '^\* expect: missing ' "$case"; then
    if [ $rc -eq 0 ]; then
      ok=1; echo "  $name: the command passed on a broken input"
    fi
    while read -r _ _ _ figure; do
      if grep -q "^$figure = " "$dir/figures.log"; then
        ok=1; echo "  $name: $figure printed for a broken input"
      fi
    done < <(grep '^\* expect: missing ' "$case")
  elif [ $rc -ne 0 ]; then
    ok=1; echo "  $name: the command exited $rc (log: $dir)"
  fi
  result $ok "$name"
done

# no cell netlist at all
dir=$PWD/$out/input_noise_no_netlist
mkdir -p "$dir"
SIGNOFF_HEADER=$PWD/$out/header.spice SIGNOFF_NETLIST=$dir/missing.spice SIGNOFF_DIR=$dir \
  bash "$root/scripts/input_noise.sh" > "$dir/figures.log" 2>&1
rc=$?
! grep -q ' = ' "$dir/figures.log" && [ $rc -ne 0 ]
result $? input_noise_no_netlist

echo "noise: $passed passed, $failed failed"
[ $failed -eq 0 ]
