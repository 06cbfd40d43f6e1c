# ----------------------------------------------------------------------------
# slack.tcl  worst slacks of the routed logic at one corner
# ----------------------------------------------------------------------------

# Run by the flow's own 'make run' so that its variables are set. Only the named corner's Liberty
# is read, which keeps the other corner's delays out of the clock latency.
set corner    $::env(SLACK_CORNER)
set libraries $::env([string toupper $corner]_LIB_FILES)
set report    $::env(REPORTS_DIR)/7_slack_$corner.rpt

# ---- Design ----

foreach library $libraries {
    read_liberty $library
}
read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# ---- Report ----

set file [open $report w]
puts $file "corner $corner"
foreach library $libraries {
    puts $file "liberty [file tail $library]"
}
close $file

report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -format full_clock_expanded >> $report
report_checks -path_delay min -format full_clock_expanded >> $report
