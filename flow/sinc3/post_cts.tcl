# port budgets against the built tree
set ::clock_tree_built 1
source $::env(SINC3_SDC)

# The SDC's loads reach the timer only with fresh parasitics.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
