# Timing repair once the tree is built (SKIP_CTS_REPAIR_TIMING), with the port
# delays read again so that they count from the mean clock arrival
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose
