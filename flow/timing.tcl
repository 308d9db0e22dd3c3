# One corner a session, so that no clock latency mixes two corners. The
# caller names the Liberty, the flow's results and the report in
# FLOW_LIBERTY, FLOW_RESULTS and FLOW_REPORT.
foreach name {FLOW_LIBERTY FLOW_RESULTS FLOW_REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "timing.tcl needs $name"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)
set sdc [file join [file dirname [file normalize [info script]]] constraint.sdc]

# final design and its parasitics
foreach liberty $::env(FLOW_LIBERTY) {
    read_liberty $liberty
}
read_db $results/6_final.odb
read_sdc $sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# setup and recovery, hold and removal
set sta_recovery_removal_checks_enabled 1
report_checks -path_delay min_max -format full_clock_expanded -digits 3 > $::env(FLOW_REPORT)
