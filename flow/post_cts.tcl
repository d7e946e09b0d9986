# ==============================================================================
# post_cts.tcl  Port delays against the built tree, then repair
# ==============================================================================

# The SDC counts the port delays from the registers' mean clock arrival,
# which exists only once the tree is built
set ::clock_tree_built 1
source $::env(POSY_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
