# Timing repair after the clock tree

# Time the ports against the built tree
set ::clock_tree_built 1
source $::env(TRIM_SAR_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
