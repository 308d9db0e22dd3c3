source [file join [file dirname [info script]] measure.tcl]

# idle before the tone, which starts at 40 us, then one whole period of it
set table [measure::read_table [measure::run_file power.txt]]
set times [measure::column $table time]
set power [measure::column $table power]

measure::figure idle_uw [expr {1e6 * [measure::average $times $power 10e-6 40e-6]}]
measure::figure power_uw [expr {1e6 * [measure::average $times $power 40e-6 240e-6]}]
