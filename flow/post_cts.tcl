# After the clock tree: the constraints again with the clock propagated, then the flow's own timing
# repair and legalisation (SKIP_CTS_REPAIR_TIMING keeps the flow from repairing before this).
set ::clock_tree_built 1
source $::env(YT_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
