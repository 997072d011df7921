# The SDC is read again once the tree exists, so port delays count from the registers' mean clock arrival.
set ::clock_tree_built 1
source $::env(KRIVT_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
