set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set checks 0
set failures 0

# exit code and combined output of the post script named in ::script
proc run {arguments} {
    set status [catch {exec tclsh [file join $::root scripts $::script] {*}$arguments 2>@1} output options]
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

# each figure within an absolute tolerance, given as name, value and tolerance
proc expect_figures_within {label arguments expected} {
    lassign [run $arguments] code output
    if {$code != 0} {
        report 0 $label "exit $code: $output"
        return
    }
    foreach {name value tolerance} $expected {
        if {![regexp -line "^$name = (\\S+)$" $output -> found]} {
            report 0 $label "no $name in: $output"
            continue
        }
        report [expr {abs($found - $value) <= $tolerance}] $label "$name = $found, expected $value"
    }
}

# each figure within 1% of its known answer, given as name and value pairs
proc expect_figures {label arguments expected} {
    set within {}
    foreach {name value} $expected {
        lappend within $name $value [expr {0.01 * abs($value)}]
    }
    expect_figures_within $label $arguments $within
}

proc expect_failure {label arguments pattern} {
    lassign [run $arguments] code output
    report [expr {$code != 0 && [string match -nocase *$pattern* $output]}] $label "exit $code, output: $output"
}

proc finish {} {
    puts "$::checks checks, $::failures failed"
    exit [expr {$::failures > 0}]
}
