# After the tree: port budgets from the built tree, then the setup and hold repair
# that SKIP_CTS_REPAIR_TIMING held back. The flow has unset SDC_FILE by now, so
# the constraints come from SSCG_SDC.
set ::clock_tree_built 1
read_sdc $::env(SSCG_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
