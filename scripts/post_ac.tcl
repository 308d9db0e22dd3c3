source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [measure::run_file ac.txt]]
set fs [measure::column $table frequency]
set gains [measure::column $table gain]
set logs [lmap f $fs {expr {log10($f)}}]

measure::figure gain_5k_db [measure::interpolate $logs $gains [expr {log10(5e3)}]]
measure::figure f3db_khz [expr {[measure::cutoff $fs $gains 5e3] / 1e3}]
