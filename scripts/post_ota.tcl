proc fail {message} {
    puts stderr "post_ota: $message"
    exit 1
}

# wrdata table as columns by name
proc read_table {path columns minimum_rows} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set table [dict create]
    foreach name $columns {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            fail "$path has no column $name"
        }
        dict set table $name {}
        set position($name) $index
    }
    set rows 0
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            fail "$path line [expr {$rows + 2}] has [llength $fields] fields, the header has [llength $header]"
        }
        foreach name $columns {
            set value [lindex $fields $position($name)]
            if {![string is double -strict $value]} {
                fail "$path line [expr {$rows + 2}] holds '$value' in $name"
            }
            dict lappend table $name $value
        }
        incr rows
    }
    if {$rows < $minimum_rows} {
        fail "$path has $rows rows, at least $minimum_rows are needed"
    }
    return $table
}

# linear interpolation on a rising abscissa
proc interpolate {xs ys x} {
    set count [llength $xs]
    for {set i 1} {$i < $count} {incr i} {
        set x1 [lindex $xs $i]
        if {$x1 >= $x} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    fail "$x lies outside the sweep"
}

if {$argc > 0} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    fail "no run folder, give it as the argument or in SIGNOFF_DIR"
}

set full_scale 0.3
set dc [read_table [file join $folder ota_dc.txt] \
    {vdiff iout_p iout_n branch_p branch_n sink_p sink_n tail_p tail_n supply} 9]
set voltages [dict get $dc vdiff]
set count [llength $voltages]

# sweep checks
for {set i 1} {$i < $count} {incr i} {
    if {[lindex $voltages $i] <= [lindex $voltages [expr {$i - 1}]]} {
        fail "the differential input does not rise through the sweep at row [expr {$i + 1}]"
    }
}
if {[lindex $voltages 0] >= -$full_scale || [lindex $voltages end] <= $full_scale} {
    fail "the sweep must pass beyond +/-$full_scale V"
}

# differential output current and incremental Gm
set currents {}
foreach p [dict get $dc iout_p] n [dict get $dc iout_n] {
    lappend currents [expr {($p - $n) / 2.0}]
}
set slopes {}
for {set i 1} {$i < $count - 1} {incr i} {
    set span [expr {[lindex $voltages [expr {$i + 1}]] - [lindex $voltages [expr {$i - 1}]]}]
    lappend slopes [expr {([lindex $currents [expr {$i + 1}]] - [lindex $currents [expr {$i - 1}]]) / $span}]
}
set inner [lrange $voltages 1 end-1]
set gm0 [interpolate $inner $slopes 0.0]
if {$gm0 == 0.0} {
    fail "Gm at zero input is zero"
}

set deviation 0.0
set tolerance 1e-9
foreach v $inner g $slopes {
    if {abs($v) <= $full_scale + $tolerance} {
        set deviation [expr {max($deviation, abs($g / $gm0 - 1.0))}]
    }
}

# least branch and tail currents within full scale
set branch_min Inf
set tail_min Inf
for {set i 0} {$i < $count} {incr i} {
    if {abs([lindex $voltages $i]) > $full_scale + $tolerance} continue
    foreach name {branch_p branch_n sink_p sink_n} {
        set branch_min [expr {min($branch_min, [lindex [dict get $dc $name] $i])}]
    }
    foreach name {tail_p tail_n} {
        set tail_min [expr {min($tail_min, [lindex [dict get $dc $name] $i])}]
    }
}
set idle [interpolate $voltages [dict get $dc supply] 0.0]

# open-loop gain at the lowest frequency
set gain [read_table [file join $folder ota_gain_ac.txt] {frequency real(gain) imag(gain)} 2]
set gain_low [expr {hypot([lindex [dict get $gain real(gain)] 0], [lindex [dict get $gain imag(gain)] 0])}]
if {$gain_low <= 0.0} {
    fail "the open-loop gain is zero"
}

# Gm phase at 1 MHz read as one equivalent pole
set gm_ac [read_table [file join $folder ota_gm_ac.txt] {frequency real(gm_ac) imag(gm_ac)} 2]
set frequencies [dict get $gm_ac frequency]
set phases {}
foreach re [dict get $gm_ac real(gm_ac)] im [dict get $gm_ac imag(gm_ac)] {
    lappend phases [expr {atan2($im, $re)}]
}
set phase [interpolate $frequencies $phases 1e6]
if {$phase >= 0.0} {
    fail "Gm shows no phase lag at 1 MHz, so its pole cannot be read"
}

puts [format "gm_us = %.4f" [expr {$gm0 * 1e6}]]
puts [format "gm_flat_pct = %.3f" [expr {$deviation * 100.0}]]
puts [format "branch_min_ua = %.4f" [expr {$branch_min * 1e6}]]
puts [format "tail_min_ua = %.4f" [expr {$tail_min * 1e6}]]
puts [format "idle_ua = %.3f" [expr {$idle * 1e6}]]
puts [format "gain_db = %.2f" [expr {20.0 * log10($gain_low)}]]
puts [format "pole_mhz = %.2f" [expr {1.0 / tan(-$phase)}]]
