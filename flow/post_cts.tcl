# port budgets from the built tree, then the repair that the flow skipped after it
set ::clock_tree_built 1
read_sdc $::env(SHOCLK_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
