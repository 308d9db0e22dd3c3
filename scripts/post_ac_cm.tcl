source [file join [file dirname [info script]] measure.tcl]

# the gain farther from 0 dB and the cutoff farther from 500 kHz
set worst_gain ""
set worst_cutoff ""
foreach side {low high} {
    set table [measure::read_table [measure::run_file ac_$side.txt]]
    set fs [measure::column $table frequency]
    set gains [measure::column $table gain]
    set gain [measure::interpolate [lmap f $fs {expr {log10($f)}}] $gains [expr {log10(5e3)}]]
    set cutoff [expr {[measure::cutoff $fs $gains 5e3] / 1e3}]
    measure::figure gain_5k_${side}_db $gain
    measure::figure f3db_${side}_khz $cutoff
    if {$worst_gain eq "" || abs($gain) > abs($worst_gain)} {
        set worst_gain $gain
    }
    if {$worst_cutoff eq "" || abs($cutoff - 500) > abs($worst_cutoff - 500)} {
        set worst_cutoff $cutoff
    }
}
measure::figure gain_5k_db $worst_gain
measure::figure f3db_khz $worst_cutoff
