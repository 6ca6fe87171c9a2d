# coltrim_ctrl: timing repair after the clock tree, both corners
set ::clock_tree_built 1
source $::env(COLTRIM_SDC)
source $::env(FLOW_SRC)/conb_pad.tcl
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
