source [file join [file dirname [info script]] measure.tcl]

# named columns of a table with at least minimum_rows rows
proc load {path columns minimum_rows} {
    set table [measure::read_table $path]
    foreach name $columns {
        measure::column $table $name
    }
    set rows [llength [measure::column $table [lindex $columns 0]]]
    if {$rows < $minimum_rows} {
        error "$path has $rows rows, at least $minimum_rows are needed"
    }
    return $table
}

if {$argc > 0} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    error "no run folder, give it as the argument or in SIGNOFF_DIR"
}

set full_scale 0.3
set dc [load [file join $folder ota_dc.txt] {vdiff iout_p iout_n supply} 9]
set voltages [measure::column $dc vdiff]
set count [llength $voltages]

# sweep checks
for {set i 1} {$i < $count} {incr i} {
    if {[lindex $voltages $i] <= [lindex $voltages [expr {$i - 1}]]} {
        error "the differential input does not rise through the sweep at row [expr {$i + 1}]"
    }
}
if {[lindex $voltages 0] >= -$full_scale || [lindex $voltages end] <= $full_scale} {
    error "the sweep must pass beyond +/-$full_scale V"
}

# differential output current and incremental Gm
set currents {}
foreach p [measure::column $dc iout_p] n [measure::column $dc iout_n] {
    lappend currents [expr {($p - $n) / 2.0}]
}
set slopes {}
for {set i 1} {$i < $count - 1} {incr i} {
    set span [expr {[lindex $voltages [expr {$i + 1}]] - [lindex $voltages [expr {$i - 1}]]}]
    lappend slopes [expr {([lindex $currents [expr {$i + 1}]] - [lindex $currents [expr {$i - 1}]]) / $span}]
}
set inner [lrange $voltages 1 end-1]
set gm0 [measure::interpolate $inner $slopes 0.0]
if {$gm0 == 0.0} {
    error "Gm at zero input is zero"
}

set deviation 0.0
set tolerance 1e-9
foreach v $inner g $slopes {
    if {abs($v) <= $full_scale + $tolerance} {
        set deviation [expr {max($deviation, abs($g / $gm0 - 1.0))}]
    }
}

set idle [measure::interpolate $voltages [measure::column $dc supply] 0.0]

# open-loop gain at the lowest frequency
set gain [load [file join $folder ota_gain_ac.txt] {frequency real(gain) imag(gain)} 2]
set gain_low [expr {hypot([lindex [measure::column $gain real(gain)] 0], [lindex [measure::column $gain imag(gain)] 0])}]
if {$gain_low <= 0.0} {
    error "the open-loop gain is zero"
}

# Gm phase at 1 MHz read as one equivalent pole
set gm_ac [load [file join $folder ota_gm_ac.txt] {frequency real(gm_ac) imag(gm_ac)} 2]
set frequencies [measure::column $gm_ac frequency]
set phases {}
foreach re [measure::column $gm_ac real(gm_ac)] im [measure::column $gm_ac imag(gm_ac)] {
    lappend phases [expr {atan2($im, $re)}]
}
set phase [measure::interpolate $frequencies $phases 1e6]
if {$phase >= 0.0} {
    error "Gm shows no phase lag at 1 MHz, so its pole cannot be read"
}

measure::figure gm_us [expr {$gm0 * 1e6}] %.4f
measure::figure gm_flat_pct [expr {$deviation * 100.0}] %.3f
measure::figure idle_ua [expr {$idle * 1e6}] %.3f
measure::figure gain_db [expr {20.0 * log10($gain_low)}] %.2f
measure::figure pole_mhz [expr {1.0 / tan(-$phase)}] %.2f
