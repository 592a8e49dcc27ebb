# One corner of the routed controller, timed with only that corner's Liberty

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# parasitics from the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)

# reports
set report $::env(FLOW_REPORT)
check_setup -verbose > $report.check
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $report.max
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > $report.min
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
