# Sequencer post-CTS repair

# Reload the constraints with the tree built, since SDC_FILE is unset by now
set ::clock_tree_built 1
source $::env(JESRANGE_SDC)

# Allow hold buffers up to 40% of the cells: the ADAPT timer's short paths need about a fifth
repair_timing_helper -max_buffer_percent 40
detailed_placement
check_placement -verbose
