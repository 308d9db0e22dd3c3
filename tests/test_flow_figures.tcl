source [file join [file dirname [info script]] harness.tcl]
set script flow_figures.tcl
set flow [file join $cases flow]

# route and final metrics, then corner and report pairs
proc reports {corners {route route.json} {final final.json}} {
    set arguments [list [file join $::flow $route] [file join $::flow $final]]
    foreach {corner report} $corners {
        lappend arguments $corner [file join $::flow $report]
    }
    return $arguments
}

# known answers
expect_figures_within "two corners" [reports {cold corner_a.rpt hot corner_b.rpt}] {
    setup_slack_cold_ns 24.257 0.0005
    setup_slack_hot_ns 24.809 0.0005
    hold_slack_cold_ns 0.588 0.0005
    hold_slack_hot_ns 0.119 0.0005
    setup_slack_ns 24.257 0.0005
    hold_slack_ns 0.119 0.0005
    register_setup_slack_ns 246.711 0.0005
    reset_break_cold_ns 0.341 0.0005
    reset_break_hot_ns 0.005 0.0005
    reset_break_ns 0.005 0.0005
    routing_violations 3 0
    antenna_violations 2 0
    max_slew_violations 4 0
    max_capacitance_violations 2 0
    max_fanout_violations 1 0
    violations 12 0
    cells 47 0
    area_um2 399.133 0.0005
}
expect_figures_within "a setup miss keeps its sign" [reports {cold corner_violated.rpt hot corner_b.rpt}] {
    setup_slack_cold_ns -1.25 0.0005
    setup_slack_ns -1.25 0.0005
}

# worst in both orders, of corners and of paths in a report
expect_figures_within "corners swapped" [reports {hot corner_b.rpt cold corner_a.rpt}] {
    setup_slack_ns 24.257 0.0005
    hold_slack_ns 0.119 0.0005
    register_setup_slack_ns 246.711 0.0005
    reset_break_ns 0.005 0.0005
    max_slew_violations 4 0
    violations 12 0
}
expect_figures_within "one corner" [reports {hot corner_b.rpt}] {
    setup_slack_ns 24.809 0.0005
    register_setup_slack_ns 249.112 0.0005
    reset_break_ns 0.005 0.0005
    violations 7 0
}

# missing and garbled reports
expect_failure "no report of a corner" [reports {cold corner_a.rpt hot corner_absent.rpt}] "no report*corner_absent.rpt"
expect_failure "no hold path" [reports {cold corner_no_min.rpt}] "no min path in the paths"
expect_failure "garbled slack" [reports {cold corner_garbled.rpt}] "unparsed slack line"
expect_failure "slack against its verdict" [reports {cold corner_sign.rpt}] "marked VIOLATED"
expect_failure "slack without a path type" [reports {cold corner_no_type.rpt}] "without a path type"
expect_failure "no register path" [reports {cold corner_no_register.rpt}] "no max path in the register paths"
expect_failure "garbled slew count" [reports {cold corner_count_garbled.rpt}] "max_slew_violations reads 'N/A'"
expect_failure "no fanout count" [reports {cold corner_count_missing.rpt}] "no max_fanout_violations"
expect_failure "no reset section" [reports {cold corner_no_reset.rpt}] "no section reset"
expect_failure "NORM falling in the reset path" [reports {cold corner_reset_edge.rpt}] "to '^ NORM'"
expect_failure "NORM's latest path in place of its earliest" [reports {cold corner_reset_type.rpt}] "no min path from a fall of RST_N"
expect_failure "garbled reset arrival" [reports {cold corner_reset_garbled.rpt}] "unparsed arrival line"
expect_failure "a corner twice" [reports {cold corner_a.rpt cold corner_b.rpt}] "corner cold twice"
expect_failure "a timing log in place of a report" [reports {cold ../../../flow/constraint.sdc}] "text before the first section"
expect_failure "no routing count" [reports {cold corner_a.rpt} route_missing.json] "no detailedroute__route__drc_errors"
expect_failure "garbled antenna count" [reports {cold corner_a.rpt} route_garbled.json] "reads '\"N/A\"'"
expect_failure "no route metrics" [reports {cold corner_a.rpt} route_absent.json] "no report"
expect_failure "no corner" [reports {}] "usage"
expect_failure "a corner without its report" [lrange [reports {cold corner_a.rpt}] 0 2] "usage"

finish
