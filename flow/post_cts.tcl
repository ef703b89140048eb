# ------------------------------------------------------------------------------
# post_cts.tcl  timing repair against the built clock tree
# ------------------------------------------------------------------------------
# The flow's own repair after the tree is skipped. The SDC is read again here
# with the tree marked as built, so every port budget counts from the
# propagated clock, and only then is timing repaired.

set ::clock_tree_built 1
source $::env(CTRL_SDC_FILE)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
