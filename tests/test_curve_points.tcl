package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests curve_points]
file delete -force $work
file mkdir $work

# a run folder with one post.log a bench, each holding the text given
proc runs {name logs} {
    set folder [file join $::work $name]
    foreach {bench text} $logs {
        file mkdir [file join $folder spec $bench tt]
        set channel [open [file join $folder spec $bench tt post.log] w]
        puts $channel $text
        close $channel
    }
    return $folder
}

proc collect {folder} {
    set output [file join $folder table.txt]
    set status [catch {exec tclsh [file join $::root scripts curve_points.tcl] $folder tt $output 2>@1} message]
    set channel [open $output]
    set text [string trim [read $channel]]
    close $channel
    return [list $status $text]
}

test points-in-frequency-order {tones are sorted by frequency, not by name} -body {
    collect [runs ordered {
        thd_100k "thd_db = -41.5\nh2_db = -90"
        thd "thd_db = -66.04"
        thd_20k "thd_db = -55"
        thd_200k "thd_db = -30.25"
    }]
} -result [list 0 "frequency_khz thd_db note\n5 -66.04\n20 -55.00\n100 -41.50\n200 -30.25"]

test garbled-point-fails {a figure that is no number stays as failed and the script fails} -body {
    collect [runs garbled {
        thd "thd_db = -66.04"
        thd_50k "thd_db = -4x5"
    }]
} -match glob -result [list 1 "frequency_khz thd_db note\n5 -66.04\n50 failed no thd_db in *"]

test missing-log-fails {a run that left no post.log stays as failed} -body {
    set folder [runs missing {thd "thd_db = -60"}]
    file mkdir [file join $folder spec thd_50k tt]
    collect $folder
} -match glob -result [list 1 "*\n50 failed no thd_db in *post.log"]

test no-runs-fails {a folder without thd runs fails} -body {
    file mkdir [file join $work empty spec ac tt]
    exec tclsh [file join $root scripts curve_points.tcl] [file join $work empty] tt [file join $work empty table.txt]
} -returnCodes error -match glob -result {*no thd runs at tt*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
