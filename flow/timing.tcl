# ==========================================================================
# timing.tcl               routed wake gate timed at one corner
# ==========================================================================
foreach name {TIMING_LIBERTY TIMING_RESULTS TIMING_REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "timing.tcl: $name is not set"
        exit 1
    }
}
set results $::env(TIMING_RESULTS)
set report  $::env(TIMING_REPORT)

# Routed block at one corner
# Each corner gets a session of its own with its Liberty alone, because with
# several corners loaded a propagated clock's latency mixes them.
read_db      $results/6_final.odb
read_liberty $::env(TIMING_LIBERTY)
read_sdc     flow/sevclk_wake.sdc
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef

# Paths, limits and worst slack
file delete -force $report.tmp
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} >  $report.tmp
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} >> $report.tmp
report_check_types -max_slew -max_capacitance -max_fanout -violators        >> $report.tmp
report_worst_slack -max -digits 4 >> $report.tmp
report_worst_slack -min -digits 4 >> $report.tmp
file rename -force $report.tmp $report
