# Sequencer post-CTS repair

# Reload the constraints with the tree built, since SDC_FILE is unset by now
set ::clock_tree_built 1
source $::env(JESRANGE_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
