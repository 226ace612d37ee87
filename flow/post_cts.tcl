# the flow has dropped SDC_FILE by now, so the constraints are read again from their own variable
set ::clock_tree_built 1
source $::env(IKABIN_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
