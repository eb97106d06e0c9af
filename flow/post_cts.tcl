# fagus_ctrl after the clock tree

# read the port delays against the built tree, then repair
set ::clock_tree_built 1
source $::env(FAGUS_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
