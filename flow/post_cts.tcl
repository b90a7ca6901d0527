# ============================================================================
# post_cts.tcl  Timing repair on the built clock tree
# ============================================================================
# The flow forgets SDC_FILE after synthesis, so the constraints come back
# through ISAPRINT_SDC, now with propagated clocks.

set ::clock_tree_built 1
source $::env(ISAPRINT_SDC)

estimate_parasitics -placement
repair_timing_helper

source $::env(ISAPRINT_PADDING)
detailed_placement
check_placement -verbose
