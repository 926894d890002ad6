# Divided clocks and timing repair once the tree is built
set ::clock_tree_built 1
source $::env(CHOPGEN_SDC)
repair_timing_helper
detailed_placement
