# After the clock tree (cts.tcl, with SKIP_CTS_REPAIR_TIMING = 1): read the SDC again so that its
# port delays count from the tree's mean clock arrival (at_mean_arrival in /opt/signoff/sdc.tcl),
# then repair setup and hold at both corners against those budgets, and legalise the new cells.
set ::clock_tree_built 1
source $::env(TRIM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
