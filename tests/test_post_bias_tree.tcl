set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts post_bias_tree.tcl]
set cases [file join $root tests cases]
set checks 0
set failures 0

proc run {arguments} {
    set status [catch {exec tclsh $::script {*}$arguments 2>@1} output options]
    set code 0
    if {$status} {
        set code 1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} { set code [lindex $error 2] }
    }
    return [list $code $output]
}

proc report {ok label detail} {
    incr ::checks
    if {!$ok} {
        incr ::failures
        puts "FAIL $label: $detail"
    }
}

# each figure within 1% of its known answer
proc expect_figures {label arguments expected} {
    lassign [run $arguments] code output
    if {$code != 0} {
        report 0 $label "exit $code: $output"
        return
    }
    foreach {name value} $expected {
        if {![regexp -line "^$name = (\\S+)$" $output -> found]} {
            report 0 $label "no $name in: $output"
            continue
        }
        report [expr {abs($found - $value) <= 0.01 * abs($value)}] $label "$name = $found, expected $value"
    }
}

proc expect_failure {label arguments pattern} {
    lassign [run $arguments] code output
    report [expr {$code != 0 && [string match -nocase *$pattern* $output]}] $label "exit $code, output: $output"
}

set known {ibias_ua 10 ibn1_ua 1 ibn3_ua 1 icomp_ua 1 ibp4_ua 1 error_pct 3 halving_ratio_ibn3 0.5 halving_ratio_ibp3 0.52
           moved_pct 1 kick_on_ua 0.31 kick_on_min_ua 0.28 kick_off_na 0.005 tree_supply_ua 2.5}
expect_figures "high error and supply at one end" [list $cases/bias_tree_normal.txt $cases/bias_tree_test.txt] $known
expect_figures "the same at the other end" [list $cases/bias_tree_normal_reversed.txt $cases/bias_tree_test_reversed.txt] $known
expect_failure "loads short of the top" [list $cases/bias_tree_short.txt $cases/bias_tree_short.txt] "not 0 to 1"
expect_failure "runs at different loads" [list $cases/bias_tree_short.txt $cases/bias_tree_test.txt] "different positions"
expect_failure "missing file" [list $cases/bias_tree_absent.txt $cases/bias_tree_test.txt] "cannot read"
expect_failure "garbled number" [list $cases/bias_tree_garbled.txt $cases/bias_tree_test.txt] "not a number"
expect_failure "missing column" [list $cases/bias_tree_normal.txt $cases/bias_tree_missing_column.txt] "no column i(bikick)"

puts "$checks checks, $failures failed"
exit [expr {$failures > 0}]
