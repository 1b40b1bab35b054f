# port delays move to the mean arrival of the built tree before repair
set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
