# After clock tree synthesis (ORFS POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the port delays
# read again against the built tree, then the flow's own timing repair and legalisation.
set ::clock_tree_built 1
source $::env(ONALT_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
