# port budgets count from the mean clock arrival, known only now
set ::clock_tree_built 1
read_sdc $::env(FRONTEND_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
