# Read the constraints again now that the tree is built, so that the port delays refer to the
# registers' mean clock arrival, then repair.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
