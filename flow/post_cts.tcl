# Repair against the built tree

# Budget the ports from the tree's mean arrival
set ::clock_tree_built 1
source $::env(SAR_LOGIC_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
