# Timing of the routed ctrl at one Liberty corner
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# Derate every delay by 5% against the check
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Write every endpoint and the worst of each check to the report
set report $::env(TIMING_REPORT)
report_checks -path_delay max -format end -group_path_count 1000 -digits 3 > $report
report_worst_slack -max -digits 3 >> $report
report_checks -path_delay min -format end -group_path_count 1000 -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report

# Log the worst paths in full
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
check_setup -verbose
