# timing repair once the clock tree is built, against the SDC read again with propagated clocks
set ::clock_tree_built 1
source $::env(GYREX_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
