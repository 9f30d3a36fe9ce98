# ------------------------------------------------------------------------------
# post_cts.tcl  Timing repair against the built clock tree
# ------------------------------------------------------------------------------
# The SDC is read again once the tree exists, so that the port budgets count
# from the registers' mean clock arrival before setup and hold are repaired.
set ::clock_tree_built 1
read_sdc $::env(BUCINA_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
