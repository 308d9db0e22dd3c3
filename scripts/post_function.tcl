source [file join [file dirname [info script]] measure.tcl]

# one period of the 50 kHz tone after 20 us of settling
set table [measure::read_table [measure::run_file function.txt]]
set times [measure::column $table time]
set output [measure::column $table output]
set pass [lindex [measure::tone $times $output 50e3 20e-6 40e-6] 0]
set stop [lindex [measure::tone $times $output 5e6 20e-6 40e-6] 0]
if {$pass <= 0} {
    error "no 50 kHz tone at the output"
}

measure::figure alias_db [expr {20 * log10(max($stop, 1e-30) / $pass)}]
measure::figure pass_mvpp [expr {2e3 * $pass}]
