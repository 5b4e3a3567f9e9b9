# ==============================================================================
# post_cts.tcl: timing repair on the built clock tree
# ==============================================================================

# The stock step's SDC_FILE is gone by now, hence NW_SDC.
set ::clock_tree_built 1
source $::env(NW_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
estimate_parasitics -placement
