# One corner of the routed trim_search: its Liberty, its own extraction and a 5% derate

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_RESULTS)/6_final.sdc

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Drivers that the SPEF missed
# Unused outputs and the tree's dummy loads have no net, so only a driver whose net
# reaches another pin counts.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set unannotated [sta::redirect_string_end]
set block [ord::get_db_block]
set missing 0
foreach line [split $unannotated "\n"] {
  if {![regexp {^ (\S+)$} $line -> name]} {
    continue
  }
  set slash [string last "/" $name]
  if {$slash < 0} {
    set term [$block findBTerm $name]
  } else {
    set instance [$block findInst [string range $name 0 [expr {$slash - 1}]]]
    set term [$instance findITerm [string range $name [expr {$slash + 1}] end]]
  }
  set net [$term getNet]
  if {$net ne "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1} {
    puts "no parasitics on the net of $name"
    incr missing
  }
}
puts "loaded nets without parasitics: $missing"

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]
puts "slew, capacitance and fanout violations: $electrical"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
