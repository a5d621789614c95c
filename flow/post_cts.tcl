# ==================================================================================================
# post_cts.tcl : port budgets against the built tree, then repair
# ==================================================================================================
# The SDC's port delays count from the registers' mean clock arrival, which exists only once the
# tree is built, so the SDC is read again here before the repair that CTS skipped.

set ::clock_tree_built 1
source $::env(CAL_SDC)
repair_timing_helper
detailed_placement
