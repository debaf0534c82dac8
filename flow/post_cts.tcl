# Repair after the clock tree

# Read the constraints again with the tree built
set ::clock_tree_built 1
source $::env(CRUSA_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
