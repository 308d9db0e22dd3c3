package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases sequences.tcl]
set work [file join $root build tests post_test_ctrl]
file delete -force $work
file mkdir $work

# Runs the post script on a folder and returns its figures as a dict. Lines
# that report a sequence error are skipped, any other line is an error.
proc post {folder {vdd 1.8}} {
    global root env
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) $vdd
    set text [exec tclsh [file join $root scripts post_test_ctrl.tcl] 2>@1]
    set figures {}
    foreach line [split $text \n] {
        if {[string match "sequence error*" $line]} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unparsed line '$line' from post_test_ctrl.tcl"
        }
        dict set figures $name $value
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc case {name run {vdd 1.8}} {
    global work
    set folder [file join $work $name]
    sequences::write $folder $run $vdd
    return $folder
}

# sequences
test correct {a correct run reads no error and no overlap} -body {
    set figures [post [case correct [sequences::correct]]]
    list [dict get $figures sequence_errors] [dict get $figures overlap_ns]
} -result {0 0}

test reversed-early {REV rising on the edge on which NORM falls reads one error} -body {
    dict get [post [case reversed_early [sequences::reversed_early]]] sequence_errors
} -result 1

test norm-stuck {NORM stuck high reads an error at each of the 19 samples out of normal mode} -body {
    set figures [post [case norm_stuck [sequences::norm_stuck_high]]]
    list [dict get $figures sequence_errors] [near [dict get $figures overlap_ns] 7000 1]
} -result {19 1}

test clock-stops {a clock that stops before the end of the run reads one error} -body {
    dict get [post [case clock_stops [sequences::clock_stops]]] sequence_errors
} -result 1

test supply-from-signoff {levels are judged against the supply that signoff gives} -body {
    set folder [case low_supply [sequences::correct] 1.62]
    set matched [dict get [post $folder 1.62] sequence_errors]
    set higher [dict get [post $folder 1.98] sequence_errors]
    list $matched [expr {$higher > 0}]
} -result {0 1}

test weak-low {KICK low at 9.5% of the supply passes and at 10.5% fails at each of the 27 samples where it is low} -body {
    list [dict get [post [case low_inside [sequences::weak_kick 0.095 1] 1.98] 1.98] sequence_errors] \
        [dict get [post [case low_outside [sequences::weak_kick 0.105 1] 1.98] 1.98] sequence_errors]
} -result {0 27}

test weak-high {KICK high at 91% of the supply passes and at 89% fails at each of the 9 KICKED samples} -body {
    list [dict get [post [case high_inside [sequences::weak_kick 0 0.91] 1.98] 1.98] sequence_errors] \
        [dict get [post [case high_outside [sequences::weak_kick 0 0.89] 1.98] 1.98] sequence_errors]
} -result {0 9}

# overlap
test overlap-short-first {overlaps of 30 and 70 ns read 70 ns} -body {
    set figures [post [case overlap_30_70 [sequences::overlaps 30 70]]]
    list [dict get $figures sequence_errors] [near [dict get $figures overlap_ns] 70 0.5]
} -result {0 1}

test overlap-long-first {overlaps of 70 and 30 ns read 70 ns} -body {
    set figures [post [case overlap_70_30 [sequences::overlaps 70 30]]]
    list [dict get $figures sequence_errors] [near [dict get $figures overlap_ns] 70 0.5]
} -result {0 1}

# inputs that must fail
test missing-file {a run folder without data fails} -body {
    file mkdir [file join $work empty]
    post [file join $work empty]
} -returnCodes error -match glob -result {*no data file*}

test garbled-file {a garbled number fails} -body {
    set folder [case garbled [sequences::correct]]
    sequences::garble $folder
    post $folder
} -returnCodes error -match glob -result {*is not a number*}

test missing-vector {a run without KICK fails} -body {
    set folder [file join $work missing_vector]
    sequences::write $folder [sequences::correct] 1.8 kick
    post $folder
} -returnCodes error -match glob -result {*no vector 'v(kick)'*}

test no-clock {a run without clock edges fails} -body {
    post [case no_clock [sequences::no_clock]]
} -returnCodes error -match glob -result {*0 rising clock edges*}

test no-supply {a run without SIGNOFF_VDD fails} -setup {
    set folder [case no_supply [sequences::correct]]
} -body {
    set env(SIGNOFF_DIR) $folder
    unset -nocomplain env(SIGNOFF_VDD)
    exec tclsh [file join $root scripts post_test_ctrl.tcl] 2>@1
} -returnCodes error -match glob -result {*SIGNOFF_VDD is not set*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
