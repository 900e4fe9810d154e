# Timing repair after the tree
# The flow would repair with the placement SDC and an ideal clock. We read our SDC again
# with the tree marked as built, so repair sees propagated clocks at both corners.

set ::clock_tree_built 1
source $::env(SAR_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
