source [file join [file dirname [info script]] measure.tcl]

if {![info exists env(SIGNOFF_VDD)]} {
    error "SIGNOFF_VDD is not set"
}
set table [measure::read_table [measure::run_file powerup.txt]]
set times [measure::column $table time]
set ramp [lindex [measure::crossings $times [measure::column $table supply] [expr {0.9 * $env(SIGNOFF_VDD)}] rising] 0]
if {$ramp eq ""} {
    error "the supply never reaches 90%"
}

# VCM must have come up, or outputs stuck with it at VSS would pass
set reference [lindex [measure::column $table reference] end]
if {abs($reference - 0.6 * $env(SIGNOFF_VDD)) > 0.03 * $env(SIGNOFF_VDD)} {
    error "VCM ends at $reference V, not near 0.6 VDD"
}

# both outputs within 20 mV of VCM, and staying there
set settled $ramp
foreach side {outp outn} {
    set settled [expr {max($settled, [measure::settle $times [measure::column $table $side] 0.0 0.02])}]
}

measure::figure settle_us [expr {1e6 * ($settled - $ramp)}]
