# ------------------------------------------------------------------
# post_cts.tcl  input budgets and repair after the clock tree
# ------------------------------------------------------------------

source $::env(PROJECT_ROOT)/flow/padding.tcl

set ::clock_tree_built 1
source $::env(FLOW_SDC)

estimate_parasitics -placement
repair_timing_helper

if { [catch { detailed_placement } message] } {
    error "detailed placement after the repair failed: $message"
}
check_placement -verbose
