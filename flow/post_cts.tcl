# Timing repair on the built tree

# Read the SDC again, so that its port budgets count from the tree's mean arrival
set ::clock_tree_built 1
source $::env(MAKFRAC_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
