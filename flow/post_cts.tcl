# ------------------------------------------------------------------------------
# post_cts.tcl        Port budgets from the built tree, then timing repair
# ------------------------------------------------------------------------------
# The flow's own repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING):
# the SDC is read again with the tree built, so that each port's budget
# counts from its clock's mean arrival, and the repair runs on that.
set ::clock_tree_built 1
source $::env(ALDEP_SDC)
estimate_parasitics -placement

repair_timing_helper

if {[catch {detailed_placement} message]} {
  error "detailed placement after the tree's repair failed: $message"
}
check_placement -verbose
