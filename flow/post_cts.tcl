# PORT BUDGETS ON THE BUILT TREE
set ::clock_tree_built 1
source $::env(DAEL_SDC)
estimate_parasitics -placement

# REPAIR AT BOTH CORNERS
repair_timing_helper -setup
repair_timing_helper -hold
detailed_placement
check_placement -verbose
