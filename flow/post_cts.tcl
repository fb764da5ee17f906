# PORT BUDGETS ON THE BUILT TREE
set ::clock_tree_built 1
source $::env(LERBTI_SDC)

# REPAIR
source [file join [file dirname [info script]] padding.tcl]
repair_timing_helper
detailed_placement
check_placement -verbose
