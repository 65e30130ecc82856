# ============================================================================
# post_cts.tcl  Timing repair on the built clock tree
# ============================================================================

# ORFS has unset SDC_FILE by this step, so the path comes as SAVOR_SDC.
set ::clock_tree_built 1
source $::env(SAVOR_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
