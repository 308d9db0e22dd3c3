source [file join [file dirname [info script]] harness.tcl]
set script flow_figures.tcl
set flow [file join $cases flow]

proc reports {slow fast {route route.json} {final final.json}} {
    lmap name [list $slow $fast $route $final] { file join $::flow $name }
}

# known answers
expect_figures_within "slow and fast reports" [reports timing_a.rpt timing_b.rpt] {
    setup_slack_slow_ns 197.353 0.0005
    setup_slack_fast_ns 199.011 0.0005
    hold_slack_slow_ns 0.494 0.0005
    hold_slack_fast_ns 0.107 0.0005
    setup_slack_ns 197.353 0.0005
    hold_slack_ns 0.107 0.0005
    routing_violations 3 0
    antenna_violations 2 0
    violations 5 0
    cells 47 0
    area_um2 399.133 0.0005
}
expect_figures_within "a setup miss keeps its sign" [reports timing_violated.rpt timing_b.rpt] {
    setup_slack_slow_ns -1.25 0.0005
    setup_slack_ns -1.25 0.0005
}

# worst in both orders, of corners and of paths in a report
expect_figures_within "corners swapped" [reports timing_b.rpt timing_a.rpt] {
    setup_slack_slow_ns 199.011 0.0005
    hold_slack_fast_ns 0.494 0.0005
    setup_slack_ns 197.353 0.0005
    hold_slack_ns 0.107 0.0005
}

# missing and garbled reports
expect_failure "no fast report" [reports timing_a.rpt timing_absent.rpt] "no report*timing_absent.rpt"
expect_failure "no hold path" [reports timing_no_min.rpt timing_b.rpt] "no min path"
expect_failure "garbled slack" [reports timing_garbled.rpt timing_b.rpt] "unparsed slack line"
expect_failure "slack against its verdict" [reports timing_sign.rpt timing_b.rpt] "marked VIOLATED"
expect_failure "slack without a path type" [reports timing_no_type.rpt timing_b.rpt] "without a path type"
expect_failure "no routing count" [reports timing_a.rpt timing_b.rpt route_missing.json] "no detailedroute__route__drc_errors"
expect_failure "garbled antenna count" [reports timing_a.rpt timing_b.rpt route_garbled.json] "reads '\"N/A\"'"
expect_failure "no route metrics" [reports timing_a.rpt timing_b.rpt route_absent.json] "no report"
expect_failure "too few reports" [lrange [reports timing_a.rpt timing_b.rpt] 0 2] "usage"

finish
