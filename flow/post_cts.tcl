# Timing repair after the clock tree

# Read the project's SDC again so that repair sees the built tree
set ::clock_tree_built 1
source $::env(HMIX_SDC_FILE)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
