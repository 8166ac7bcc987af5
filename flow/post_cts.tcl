# =============================================================================
# post_cts.tcl                 Port budgets on the built clock tree
# =============================================================================

# The SDC's port delays count from the mean clock arrival at the registers,
# which exists only once the tree is built, so the stock repair after the
# tree is skipped and runs here on the SDC read again.
set ::clock_tree_built 1
source $::env(FLOW_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
