# The SDC is read again once the tree exists, so port delays count from the registers' mean clock arrival.
set ::clock_tree_built 1
source $::env(KRIVT_SDC)

# Setup repair once spent 18 minutes on one path that it could not close, so it stops after 300 moves.
repair_timing_helper -max_iterations 300
detailed_placement
check_placement -verbose
