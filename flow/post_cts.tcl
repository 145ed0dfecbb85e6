# Port budgets from the built tree, then setup and hold repair at both corners
set ::clock_tree_built 1
source $::env(CINSAR_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
