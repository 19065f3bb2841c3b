# One corner of the routed trim controller, timed with the flow's extracted parasitics.
# run_flow.sh sets TRIM_CTRL_LIB_FILES, _ODB, _SPEF, _SDC, _REPORT and _PATHS.

foreach lib $::env(TRIM_CTRL_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(TRIM_CTRL_ODB)

# The SDC moves the port budgets onto the built tree and sets the 5 % derates
set ::clock_tree_built 1
source $::env(TRIM_CTRL_SDC)
set_propagated_clock [all_clocks]

# The SPEF is read after the SDC, because a load set after it is timed wrongly
read_spef $::env(TRIM_CTRL_SPEF)

# Figures
report_parasitic_annotation -report_unannotated > $::env(TRIM_CTRL_REPORT)
report_worst_slack -max -digits 4 >> $::env(TRIM_CTRL_REPORT)
report_worst_slack -min -digits 4 >> $::env(TRIM_CTRL_REPORT)

# Worst paths, for reading
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4 > $::env(TRIM_CTRL_PATHS)
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4 >> $::env(TRIM_CTRL_PATHS)
