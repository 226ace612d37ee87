# the flow has dropped SDC_FILE by now, and the compclk reference needs the built tree
set ::clock_tree_built 1
source $::env(IKABIN_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
