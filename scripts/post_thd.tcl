source [file join [file dirname [info script]] measure.tcl]

# The tone and the window come from the bench, by default the last of two
# periods of the 5 kHz deck, after the start-up transient.
lassign {5e3 200e-6 400e-6} frequency start stop
if {[llength $argv] == 3} {
    lassign $argv frequency start stop
} elseif {[llength $argv] != 0} {
    error "usage: post_thd.tcl ?frequency start stop?"
}

set table [measure::read_table [measure::run_file thd.txt]]
lassign [measure::thd [measure::column $table time] [measure::column $table output] $frequency $start $stop] \
    total harmonics

measure::figure thd_db $total
foreach level $harmonics k {2 3 4 5 6 7 8 9} {
    measure::figure h${k}_db $level
}
