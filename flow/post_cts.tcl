# After the clock tree (POST_CTS_TCL; the flow's own repair there is off, SKIP_CTS_REPAIR_TIMING):
# read the constraints again with the tree built, so that the port budgets count from the mean
# clock arrival at the registers, then repair setup and hold against them at both corners and
# legalise what the repair moved. The flow unsets SDC_FILE by this step: FLOW_SDC names it.
set ::clock_tree_built 1
source $::env(FLOW_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
