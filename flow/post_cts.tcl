# ----------------------------------------------------------------------------------------------------------------
# post_cts.tcl  Timing repair on the built clock tree
# ----------------------------------------------------------------------------------------------------------------

# ORFS has unset SDC_FILE by this step, so the path comes as QUARAIL_SDC.
set ::clock_tree_built 1
read_sdc $::env(QUARAIL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
