# =============================================================================
# post_cts.tcl : constraints again and timing repair after the tree
# =============================================================================

# Constraints on the built tree
set ::clock_tree_built 1
source $::env(JARDQ_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Setup and hold repair
repair_timing_helper

# Legal placement
detailed_placement
check_placement -verbose
