# Timing repair with the clocks propagated through the tree just built
set ::clock_tree_built 1
source $::env(TIMVRA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
