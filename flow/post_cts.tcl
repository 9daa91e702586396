# After clock tree synthesis (POST_CTS_TCL): read the design's SDC again with the tree built, so
# that the port delays count from the registers' mean clock arrival, then repair timing at both
# corners and legalise.
set ::clock_tree_built 1
source $::env(TX_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
