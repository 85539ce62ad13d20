# LOAD
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
set ::clock_tree_built 1
read_sdc $::env(OFFSET_SEARCH_SDC)
read_spef $::env(TIMING_SPEF)

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PATHS
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3

# SUMMARY
puts "corner: $::env(TIMING_CORNER)"
puts "setup_slack_ns: [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns: [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
