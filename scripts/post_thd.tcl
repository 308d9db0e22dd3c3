source [file join [file dirname [info script]] measure.tcl]

# The last whole periods of the run, after the start-up transient.
if {[llength $argv] != 2} {
    error "usage: post_thd.tcl frequency periods"
}
lassign $argv frequency periods

set table [measure::read_table [measure::run_file thd.txt]]
set times [measure::column $table time]
set stop [lindex $times end]
set start [expr {$stop - $periods / double($frequency)}]
lassign [measure::thd $times [measure::column $table output] $frequency $start $stop] total harmonics

measure::figure thd_db $total
foreach level $harmonics k {2 3 4 5 6 7 8 9} {
    measure::figure h${k}_db $level
}
