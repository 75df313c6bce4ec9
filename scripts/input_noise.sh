#!/usr/bin/env bash
# Whole input-referred noise: the comparator in track, then the latch's S-curve
#
# Two ngspice runs, because the comparator's 300 transistors would make the S-curve's
# transient about five times slower, and ngspice's .if, which could drop them after
# .noise, stops on the kit's parameters. The first run gives the gain to SP - SN, the
# noise in track and the output common mode, and the second run takes them as parameters.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR; do
  if [ -z "${!name:-}" ]; then
    echo "input_noise: $name is not set" >&2
    exit 1
  fi
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
  if [ ! -r "$file" ]; then
    echo "input_noise: cannot read $file" >&2
    exit 1
  fi
done
timeout_s=${INPUT_NOISE_TIMEOUT_S:-1500}

# The header comes after the bench, so that a parameter given to signoff with --at
# replaces the bench's own value. The figures of the first run come last of all.
run() {
  local bench=$1 extra=$2 deck=$SIGNOFF_DIR/$1.sp
  {
    echo "* input_noise: $bench"
    tail -n +2 "$root/benches/$bench.sp" | sed -e "s#\\\$ROOT#$root#g" -e '/^\.end$/d'
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $SIGNOFF_HEADER"
    [ -n "$extra" ] && echo "$extra"
    echo ".end"
  } > "$deck"
  ( cd "$SIGNOFF_DIR" && timeout "$timeout_s" ngspice -b "$bench.sp" > "$bench.log" 2>&1 )
}

# "name = number" lines of a run; the last value of a name is taken
figure() {
  sed -n "s/^$2 = \([-+0-9.eE]*\)\$/\1/p" "$SIGNOFF_DIR/$1.log" | tail -n 1
}

show() {
  grep -E '^[a-z][a-z0-9_]* = [-+0-9.eE]+$' "$SIGNOFF_DIR/$1.log"
}

run input_noise_track ""
status=$?
show input_noise_track
if [ $status -ne 0 ]; then
  echo "input_noise: the comparator's run exited $status (log: $SIGNOFF_DIR/input_noise_track.log)" >&2
  exit 1
fi
gain=$(figure input_noise_track track_gain)
noise=$(figure input_noise_track track_mv_rms)
common=$(figure input_noise_track common_mode_v)
if [ -z "$gain" ] || [ -z "$noise" ] || [ -z "$common" ]; then
  echo "input_noise: the comparator's run printed no gain, noise or common mode" >&2
  exit 1
fi

run latch_noise ".param vcm=$common track_gain=$gain track_mv_rms=$noise"
status=$?
show latch_noise
if [ $status -ne 0 ]; then
  echo "input_noise: the latch's run exited $status (log: $SIGNOFF_DIR/latch_noise.log)" >&2
  exit 1
fi
if [ -z "$(figure latch_noise input_mv_rms)" ]; then
  echo "input_noise: the latch's run printed no total" >&2
  exit 1
fi
