#!/usr/bin/env bash
# trim_search through the stock OpenROAD flow; --figures DIR only reads reports already in DIR
set -euo pipefail
shopt -s inherit_errexit

NUMBER='-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Figures from the reports
# DIR holds route.log, timing_slow.rpt, timing_fast.rpt and leakage.log.

route_violations() {
  local log=$1
  [[ -s $log ]] || fail "no detailed route log $log"
  grep -q 'DRT-0198\] Complete detail routing' "$log" || fail "detailed routing did not complete in $log"
  ! grep -q '^\[ERROR' "$log" || fail "the detailed router reported an error in $log"
  local count
  count=$(sed -nE 's/^\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.$/\1/p' "$log" | tail -1)
  [[ -n $count ]] || fail "no violation count in $log"
  echo "$count"
}

only_line() {
  local file=$1 prefix=$2 lines
  lines=$(awk -v prefix="$prefix" 'index($0, prefix) == 1' "$file")
  [[ -n $lines && $(grep -c . <<< "$lines") -eq 1 ]] || fail "not one line '$prefix' in $file"
  echo "${lines#"$prefix"}"
}

worst_slack() {
  local report=$1 kind=$2 value
  [[ -s $report ]] || fail "no timing report $report"
  ! grep -qE '^\[ERROR|^Error' "$report" || fail "OpenSTA reported an error in $report"
  value=$(only_line "$report" "loaded nets without parasitics: ")
  [[ $value == 0 ]] || fail "$value loaded nets have no parasitics in $report"
  value=$(only_line "$report" "slew, capacitance and fanout violations: ")
  [[ $value == 0 ]] || fail "$value slew, capacitance or fanout violations in $report"
  value=$(only_line "$report" "worst slack $kind ")
  [[ $value =~ ^$NUMBER$ ]] || fail "unreadable slack in $report: worst slack $kind $value"
  echo "$value"
}

leakage() {
  local log=$1 value
  [[ -s $log ]] || fail "no leakage log $log"
  ! grep -qiE '^\s*(error|fatal)|error:|timestep too small|aborted|no such vector' "$log" \
    || fail "ngspice reported an error in $log"
  value=$(only_line "$log" "leakage_na = ")
  [[ $value =~ ^$NUMBER$ ]] || fail "unreadable leakage in $log: leakage_na = $value"
  awk -v value="$value" 'BEGIN { exit !(value > 0) }' \
    || fail "leakage of $value nA in $log is not a current drawn from VCCD"
  echo "$value"
}

smaller() {
  awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

figures() {
  local dir=$1 violations setup_slow setup_fast hold_slow hold_fast current
  violations=$(route_violations "$dir/route.log")
  setup_slow=$(worst_slack "$dir/timing_slow.rpt" max)
  setup_fast=$(worst_slack "$dir/timing_fast.rpt" max)
  hold_slow=$(worst_slack "$dir/timing_slow.rpt" min)
  hold_fast=$(worst_slack "$dir/timing_fast.rpt" min)
  current=$(leakage "$dir/leakage.log")
  echo "flow: setup slack $setup_slow ns slow, $setup_fast ns fast; hold slack $hold_slow ns slow, $hold_fast ns fast"
  echo "route_violations = $violations"
  echo "setup_slack_ns = $(smaller "$setup_slow" "$setup_fast")"
  echo "hold_slack_ns = $(smaller "$hold_slow" "$hold_fast")"
  echo "leakage_na = $current"
}

if [[ ${1:-} == --figures ]]; then
  [[ $# -eq 2 ]] || fail "usage: flow.sh [--figures DIR]"
  figures "$2"
  exit 0
fi
[[ $# -eq 0 ]] || fail "usage: flow.sh [--figures DIR]"

# Run folders
root=$(pwd)
[[ -f $root/flow/config.mk ]] || fail "start from the project's root"
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the OpenROAD flow"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A ]] || fail "PDK_ROOT does not hold sky130A"
for tool in make nice openroad yosys ngspice python3 timeout; do
  command -v "$tool" > /dev/null || fail "no $tool on the path"
done

work=${SIGNOFF_DIR:-$root/build/flow}
orfs=$work/orfs
reports=$work/figures
rm -rf "$orfs" "$reports"
mkdir -p "$orfs" "$reports"

cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
results=$orfs/results/sky130hd/trim_search/base
logs=$orfs/logs/sky130hd/trim_search/base
start=$SECONDS

# Stock flow
# A make above this one must not pass its jobs or level down.
# Yosys's abc can hang under a long TMPDIR, as a run folder's may be.
unset MAKEFLAGS MFLAGS MAKELEVEL
export TMPDIR=/tmp
# One core at normal priority: at low priority the loaded sign-off machine starved it
# past its time-out.
timeout 900 make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
  NUM_CORES=1 finish > "$work/flow.log" 2>&1 \
  || fail "the flow failed or timed out, see $work/flow.log"
[[ -s $results/6_final.odb && -s $results/6_final.v ]] || fail "the flow wrote no 6_final views"
cp "$logs/5_2_route.log" "$reports/route.log"

# Timing, one corner a session
# The slow corner takes the highest extracted RC and the fast one the lowest.
for corner in slow:ss_n40C_1v60:max fast:ff_n40C_1v95:min; do
  IFS=: read -r name liberty rc <<< "$corner"
  FLOW_LIBERTY=$cells/lib/sky130_fd_sc_hd__$liberty.lib FLOW_RESULTS=$results \
    FLOW_RCX_RULES=$rules.$rc.calibre FLOW_SPEF=$work/6_final_$name.spef \
    timeout 300 openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" \
    > "$reports/timing_$name.rpt" 2>&1 \
    || fail "OpenSTA failed or timed out at the $name corner, see $reports/timing_$name.rpt"
done

# Leakage of the routed netlist in power-down
yosys -q -l "$work/routed.log" -p "read_liberty -lib $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib;
  read_verilog $results/6_final.v; hierarchy -check -top trim_search; splitnets -ports;
  write_json $work/routed.json" > /dev/null || fail "yosys could not read $results/6_final.v"
python3 "$root/scripts/gl2spice.py" "$work/routed.json" "$work/routed.spice" \
  --library "$cells/spice/sky130_fd_sc_hd.spice" \
  --liberty "$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
  --top trim_search --subckt trim_search_routed \
  --ports "CLK PD DOUT THR0 THR1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH READY VCCD VSS" \
  || fail "gl2spice could not convert the routed netlist"

cp "$root/flow/leakage.sp" "$work/leakage.sp"
cat > "$work/models.spice" << EOF
* sky130 at typical and the cells' SPICE, written by scripts/flow.sh
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$cells/spice/sky130_fd_sc_hd.spice"
EOF
(cd "$work" && timeout 600 ngspice -b leakage.sp > "$reports/leakage.log" 2>&1) \
  || fail "ngspice failed or timed out, see $reports/leakage.log"

echo "flow: done in $((SECONDS - start)) s, reports in $reports"
figures "$reports"
