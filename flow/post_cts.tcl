# SDC_FILE is unset in this stage
read_sdc $::env(CONSTRAINTS_FILE)
set_propagated_clock [all_clocks]
repair_timing_helper
detailed_placement
check_placement -verbose
