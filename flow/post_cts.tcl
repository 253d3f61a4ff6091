# Vouta output logic after the clock tree

# Time the repair on the built tree. The stock step repairs on ideal clocks, which
# hides the tree latency that the comparator window is checked against.
set ::clock_tree_built 1
source $::env(VOUTA_SDC)
repair_timing_helper
detailed_placement
