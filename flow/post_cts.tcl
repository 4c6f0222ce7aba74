# Timing repair after the clock tree

# Read the constraints again once the tree is built
# SDC_FILE is unset by this step, so the path comes under a name of its own.
set ::clock_tree_built 1
source $::env(DAHRIN_SDC)
repair_timing_helper
detailed_placement
