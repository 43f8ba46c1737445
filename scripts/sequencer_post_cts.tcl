# Sequencer post-CTS repair

# Repair against the propagated tree, since the flow's own CTS repair is skipped
set ::clock_tree_built 1
source $::env(JESRANGE_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
