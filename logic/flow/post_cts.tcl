# Timing repair once the clock tree is built, with the port delays read again from the tree
set ::clock_tree_built 1
source $::env(AKIDEN_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
