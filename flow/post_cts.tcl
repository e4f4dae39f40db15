# Port delays against the built tree
set ::clock_tree_built 1
source $::env(MARCH_SDC)
# OpenSTA can time a load set after the parasitics wrongly, so they are estimated again.
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
