read_db $::env(TIMING_ODB)
foreach library $::env(TIMING_LIBS) {
    read_liberty $library
}
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# A port left without a delay would drop out of the report, so the run stops on it.
if {![check_setup -verbose]} {
    error "check_setup found paths that are not timed"
}

set report $::env(TIMING_REPORT)
report_checks -path_delay max -group_path_count 1000 -digits 4 > $report
report_checks -path_delay min -group_path_count 1000 -digits 4 >> $report
