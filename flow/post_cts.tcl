# Port budgets count from the built tree's mean clock arrival, so the constraints are read again
# before the timing repair that the flow would otherwise run on the budgets of ideal clocks.
set ::clock_tree_built 1
read_sdc $::env(SORQCLK_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
