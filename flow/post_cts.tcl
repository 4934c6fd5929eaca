# After the clock tree (POST_CTS_TCL; SKIP_CTS_REPAIR_TIMING = 1): the port budgets count from
# the built tree's mean arrival, so read the SDC again with the tree marked built, then repair
# setup and hold at both corners and legalise what the repair moved.
set ::clock_tree_built 1
read_sdc $::env(THCTL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
