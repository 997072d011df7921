# The SDC is read again once the tree exists, so port delays count from the registers' mean clock arrival.
set ::clock_tree_built 1
source $::env(KRIVT_SDC)

# Setup repair stalls on the h1 divider's load path after about 260 moves, so it stops at 300.
repair_timing_helper -max_iterations 300
detailed_placement
check_placement -verbose
