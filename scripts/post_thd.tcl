source [file join [file dirname [info script]] measure.tcl]

# the last of two periods, after the start-up transient
set table [measure::read_table [measure::run_file thd.txt]]
lassign [measure::thd [measure::column $table time] [measure::column $table output] 5e3 200e-6 400e-6] \
    total harmonics

measure::figure thd_db $total
foreach level $harmonics k {2 3 4 5 6 7 8 9} {
    measure::figure h${k}_db $level
}
