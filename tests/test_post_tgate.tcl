set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts post_tgate.tcl]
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

expect_figures "known peaks, others outside the window" [list $cases/tgate_known.txt] {ron_max_kohm 4.2 off_leak_na 3}
expect_figures "larger peak first" [list $cases/tgate_first_larger.txt] {ron_max_kohm 4.2 off_leak_na 3}
expect_figures "larger peak second" [list $cases/tgate_second_larger.txt] {ron_max_kohm 4.2 off_leak_na 3}
expect_figures "window ends at VDD - 0.3 V" [list $cases/tgate_low_supply.txt] {ron_max_kohm 3.3 off_leak_na 1}
expect_failure "missing file" [list $cases/tgate_absent.txt] "cannot read"
expect_failure "garbled number" [list $cases/tgate_garbled.txt] "not a number"
expect_failure "missing column" [list $cases/tgate_missing_column.txt] "no column i(vload)"
expect_failure "sweep short of the window" [list $cases/tgate_short_sweep.txt] "sweep covers"
expect_failure "current against the drop" [list $cases/tgate_reversed_current.txt] "disagree in sign"

puts "$checks checks, $failures failed"
exit [expr {$failures > 0}]
