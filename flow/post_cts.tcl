# Read the SDC again once the tree is built, so that the ring clock's pulse-width
# clock and the propagated latencies are in place before timing repair.
set ::clock_tree_built 1
source $::env(COUNTER_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
