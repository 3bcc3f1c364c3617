# Timing repair after the clock tree

# Read the constraints again against the built tree
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC_FILE)
estimate_parasitics -placement

# Repair and legalize
repair_timing_helper
detailed_placement
check_placement -verbose
