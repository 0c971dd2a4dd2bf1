# -----------------------------------------------------------------------------
# post_cts.tcl  timing repair once the clock tree is built
# -----------------------------------------------------------------------------
# SDC_FILE is unset at this stage: the path comes as PA_CTRL_SDC
set ::clock_tree_built 1
source $::env(PA_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
