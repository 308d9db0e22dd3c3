set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts post_ota.tcl]
set cases [file join $root tests cases]
set checks 0
set failures 0

proc run {folder} {
    set status [catch {exec tclsh $::script $folder 2>@1} output options]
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

# each figure within its absolute tolerance of the known answer
proc expect_figures {label folder expected} {
    lassign [run [file join $::cases $folder]] code output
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

proc expect_failure {label folder pattern} {
    lassign [run [file join $::cases $folder]] code output
    report [expr {$code != 0 && [string match -nocase *$pattern* $output]}] $label "exit $code, output: $output"
}

# The cases hold Gm = 15 uS, 17 uA idle, a gain of 52 dB and a 60 MHz pole. Branch and tail
# currents fall to 0.1 uA beyond 300 mV, which the figures must leave out.
set common {gm_us 15 0.05 idle_ua 17 0.01 gain_db 52 0.01 pole_mhz 60 0.3}
expect_figures "linear transconductor" ota_linear [concat $common {gm_flat_pct 0 0.02 branch_min_ua 1.0 0.005 tail_min_ua 2.0 0.005}]
expect_figures "2% droop at both ends" ota_droop [concat $common {gm_flat_pct 2 0.02 branch_min_ua 1.0 0.005 tail_min_ua 2.0 0.005}]
expect_figures "3% droop at +300 mV, 1% at -300 mV" ota_droop_positive_end [concat $common {gm_flat_pct 3 0.02 branch_min_ua 0.91 0.005 tail_min_ua 1.8 0.005}]
expect_figures "1% droop at +300 mV, 3% at -300 mV" ota_droop_negative_end [concat $common {gm_flat_pct 3 0.02 branch_min_ua 0.91 0.005 tail_min_ua 1.8 0.005}]

expect_failure "missing dc file" ota_missing "cannot read"
expect_failure "row with an extra field" ota_garbled "fields"
expect_failure "number that does not parse" ota_garbled_value "holds"
expect_failure "sweep short of full scale" ota_short_sweep "beyond"
expect_failure "no such folder" ota_no_such_case "cannot read"

puts "[expr {$checks - $failures}] passed, $failures failed"
exit [expr {$failures > 0}]
