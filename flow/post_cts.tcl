# read the constraints again so that the port budgets count from the built tree
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
# the SDC sets the loads again, which are timed only after a new estimate
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
