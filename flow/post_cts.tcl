# ------------------------------------------------------------------------------
# post_cts.tcl    Timing repair after clock tree synthesis
# ------------------------------------------------------------------------------
# The constraints are read again once the tree exists, so that the port
# budgets move from the ideal clock to the mean arrival at the registers.
set ::clock_tree_built 1
read_sdc $::env(LINETAG_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
