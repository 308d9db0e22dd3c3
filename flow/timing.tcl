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
set report $::env(FLOW_REPORT)
set sdc [file join [file dirname [file normalize [info script]]] constraint.sdc]

proc section {name} {
    set handle [open $::report a]
    puts $handle "Section $name\n"
    close $handle
}

# final design and its parasitics
foreach liberty $::env(FLOW_LIBERTY) {
    read_liberty $liberty
}
read_db $results/6_final.odb
read_sdc $sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
file delete $report

# setup and recovery, hold and removal
set sta_recovery_removal_checks_enabled 1
section paths
report_checks -path_delay min_max -format full_clock_expanded -digits 3 >> $report

# flip-flop to flip-flop setup
section registers
report_checks -from [all_registers -clock_pins] -to [all_registers -data_pins] -path_delay max \
    -format full_clock_expanded -digits 3 >> $report

# slew, capacitance and fanout
# The fanout count crashes openroad unless a fanout report has run first.
section electrical
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
set handle [open $report a]
puts $handle "max_slew_violations = [sta::max_slew_violation_count]"
puts $handle "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts $handle "max_fanout_violations = [sta::max_fanout_violation_count]\n"
close $handle

# reset arcs to NORM and REV
# The earliest rise of NORM and the latest fall of REV after RST_N falls,
# through the set and clear arcs, which are otherwise left untimed.
set sta_preset_clear_arcs_enabled 1
section reset
report_checks -unconstrained -fall_from [get_ports RST_N] -rise_to [get_ports NORM] -path_delay min \
    -format full -digits 3 >> $report
report_checks -unconstrained -fall_from [get_ports RST_N] -fall_to [get_ports REV] -path_delay max \
    -format full -digits 3 >> $report
