# Port budgets and the strobe gate check follow the built tree, so the SDC is
# read again before repair. SDC_FILE is unset in this step.
set ::clock_tree_built 1
read_sdc $::env(OFFSET_SEARCH_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
