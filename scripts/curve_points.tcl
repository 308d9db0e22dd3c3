# usage: tclsh scripts/curve_points.tcl RUNS CORNER OUTPUT
# Collects thd_db of the transistor filter's tone benches (thd at 5 kHz,
# thd_NNk at NN kHz) from one signoff sim run into a table against frequency.
# A point whose run left no figure stays in the table as failed, and the
# script then exits 1.
if {[llength $argv] != 3} {
    puts stderr "usage: curve_points.tcl RUNS CORNER OUTPUT"
    exit 2
}
lassign $argv runs corner output

proc tone_khz {bench} {
    if {$bench eq "thd"} {
        return 5
    }
    if {[regexp {^thd_(\d+)k$} $bench -> khz]} {
        return $khz
    }
    return ""
}

set points {}
foreach folder [glob -nocomplain -type d -directory [file join $runs spec] *] {
    set khz [tone_khz [file tail $folder]]
    if {$khz ne ""} {
        lappend points [list $khz [file join $folder $corner post.log]]
    }
}
if {[llength $points] == 0} {
    error "no thd runs at $corner under $runs"
}

set rows [list "frequency_khz thd_db note"]
set failed 0
foreach point [lsort -integer -index 0 $points] {
    lassign $point khz log
    set thd ""
    if {[file readable $log]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
        if {[regexp -line {^thd_db = (\S+)$} $text -> value] && [string is double -strict $value]} {
            set thd $value
        }
    }
    if {$thd eq ""} {
        lappend rows "$khz failed no thd_db in $log"
        incr failed
    } else {
        lappend rows [format "%s %.2f" $khz $thd]
    }
}
set channel [open $output w]
puts $channel [join $rows \n]
close $channel
if {$failed > 0} {
    puts stderr "$failed of [llength $points] points failed, see $output"
    exit 1
}
