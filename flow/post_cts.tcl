# Timing repair on the built tree. The stock repair of the CTS step runs before this point and
# is skipped (SKIP_CTS_REPAIR_TIMING), because the port budgets only move onto the tree here.
set ::clock_tree_built 1
source $::env(TRIM_CTRL_SDC)

# Estimated again, since the SDC sets its loads after the last estimate
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
