# port budgets against the built tree, then the repair that the flow skipped
set ::clock_tree_built 1
read_sdc $::env(TRIM_REG_SDC)
repair_timing_helper
detailed_placement
