# the window's cells kept again, then timing repair with the built tree, the clocks propagated
source $::env(PROJECT_ROOT)/flow/keep_window.tcl
set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)
repair_timing_helper
detailed_placement
