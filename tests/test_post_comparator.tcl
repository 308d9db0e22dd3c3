set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts post_comparator.tcl]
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

set sweep $cases/comparator_sweep.txt
set known {hysteresis_mv 15 delay_ns 45 supply_ua 3 off_level 0.002 off_supply_na 0.1 extra_edges 0}
expect_figures "known waveform, rise slower" [list $sweep $cases/comparator_run.txt] $known
expect_figures "fall slower, larger current first" [list $sweep $cases/comparator_run_reversed.txt] $known
expect_figures "glitch counted as chatter" [list $sweep $cases/comparator_run_chatter.txt] {extra_edges 2 delay_ns 45}
expect_failure "output of the wrong sense" [list $sweep $cases/comparator_run_inverted.txt] "with a fall"
expect_failure "never disabled" [list $sweep $cases/comparator_run_always_enabled.txt] "EN must fall"
expect_failure "missing run file" [list $sweep $cases/comparator_absent.txt] "cannot read"
expect_failure "garbled sweep" [list $cases/comparator_sweep_garbled.txt $cases/comparator_run.txt] "not a number"
expect_failure "files swapped" [list $cases/comparator_run.txt $sweep] "no column"
expect_failure "no files" {} "give the sweep and run files"

puts "$checks checks, $failures failed"
exit [expr {$failures > 0}]
