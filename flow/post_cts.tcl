# Port delays count from the built tree, so the constraints are read again
# before the repair that the stock step was told to skip.
set ::clock_tree_built 1
source $::env(DCO_SEARCH_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
