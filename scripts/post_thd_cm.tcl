source [file join [file dirname [info script]] measure.tcl]

# the worse of the two common modes, each over the last of two periods
set worst ""
foreach side {low high} {
    set table [measure::read_table [measure::run_file thd_$side.txt]]
    set level [lindex [measure::thd [measure::column $table time] [measure::column $table output] \
        5e3 200e-6 400e-6] 0]
    measure::figure thd_${side}_db $level
    if {$worst eq "" || $level > $worst} {
        set worst $level
    }
}
measure::figure thd_db $worst
