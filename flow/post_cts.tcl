# Sequencer timing repair after the clock tree

# Read the constraints again with the tree built
set ::clock_tree_built 1
read_sdc $::env(SIBTAU_SDC)
estimate_parasitics -placement

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
