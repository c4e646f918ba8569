# ------------------------------------------------------------------------------
# final_timing.tcl    Routed controller timed at one library corner
# ------------------------------------------------------------------------------
read_liberty $::env(LINETAG_LIB)
read_db      $::env(LINETAG_ODB)
read_spef    $::env(LINETAG_SPEF)

set ::clock_tree_built 1
read_sdc $::env(LINETAG_SDC)
set_propagated_clock [all_clocks]

# The SDC's loads were set after the first read, so the wires are annotated
# again to keep every net on extracted values.
read_spef $::env(LINETAG_SPEF)

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------
set reports $::env(LINETAG_REPORTS)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} \
  -format full_clock_expanded -digits 3 > $reports/setup_paths.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} \
  -format full_clock_expanded -digits 3 > $reports/hold_paths.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $reports/electrical.rpt
check_setup -verbose > $reports/check_setup.rpt

# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
