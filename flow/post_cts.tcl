# REPAIR AFTER THE TREE
# The port delays move to the registers' mean clock arrival only when the SDC is read with the tree
# built. The flow has dropped SDC_FILE by this stage, so the path comes in under a name of its own.
set ::clock_tree_built 1
read_sdc $::env(SAR_LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper

if {[catch {detailed_placement} message]} {
  error "detailed placement after repair failed: $message"
}
check_placement -verbose
