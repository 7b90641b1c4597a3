# Port delays move to the built tree's mean arrival, so timing is repaired here rather than in the stock step.
set ::clock_tree_built 1
source $::env(CTRL_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
