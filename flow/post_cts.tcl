# Timing repair on the built tree

# Reload the constraints so that port budgets count from the tree's mean arrival
set ::clock_tree_built 1
source $::env(ENGINE_SDC)

# Repair setup and hold at both corners
estimate_parasitics -placement
repair_timing_helper

# Legalise the repair buffers
detailed_placement
check_placement -verbose
