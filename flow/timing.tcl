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

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
