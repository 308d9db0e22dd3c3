# Writes the synthetic runs that the post scripts are tested on, in the
# format ngspice's wrdata gives with wr_singlescale and wr_vecnames.

namespace eval signals {
    variable pi [expr {acos(-1)}]
}

proc signals::write {folder name columns rows} {
    file mkdir $folder
    set channel [open [file join $folder $name] w]
    puts $channel [join $columns " "]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.10e $value}] " "]
    }
    close $channel
}

# time steps that vary by about 20%, as a simulator's do
proc signals::times {stop count} {
    set times {}
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {double($i) / $count}]
        lappend times [expr {$stop * ($x + 0.02 * $x * (1 - $x) * sin(37 * $x))}]
    }
    return $times
}

# second-order low-pass of Q 0.707
proc signals::response {folder name f0 gain_db} {
    set rows {}
    for {set i 0} {$i <= 160} {incr i} {
        set f [expr {1e3 * pow(10, 4.0 * $i / 160)}]
        lappend rows [list $f [expr {$gain_db - 10 * log10(1 + pow($f / $f0, 4))}]]
    }
    signals::write $folder $name {frequency gain} $rows
}

# tone of 0.3 V with harmonics given as relative amplitudes from the second up
proc signals::distorted {folder name harmonics {frequency 5e3} {stop 400e-6}} {
    variable pi
    set rows {}
    foreach t [signals::times $stop 16000] {
        set w [expr {2 * $pi * $frequency * $t}]
        set y [expr {0.3 * sin($w)}]
        set k 2
        foreach relative $harmonics {
            set y [expr {$y + 0.3 * $relative * sin($k * $w + 0.2 * $k)}]
            incr k
        }
        lappend rows [list $t $y]
    }
    signals::write $folder $name {time output} $rows
}

proc signals::power {folder idle active} {
    variable pi
    set rows {}
    foreach t [signals::times 240e-6 4800] {
        if {$t < 40e-6} {
            set p $idle
        } else {
            set p [expr {$active + 0.1 * $active * sin(2 * $pi * 10e3 * ($t - 40e-6))}]
        }
        lappend rows [list $t $p]
    }
    signals::write $folder power.txt {time power} $rows
}

proc signals::two_tones {folder pass stop} {
    variable pi
    set rows {}
    foreach t [signals::times 40e-6 20000] {
        lappend rows [list $t [expr {$pass * sin(2 * $pi * 50e3 * $t) + $stop * sin(2 * $pi * 5e6 * $t + 1)}]]
    }
    signals::write $folder function.txt {time output} $rows
}

# Test mode: the pin rises at 5 us and falls at 70 us; the output grows
# from 10 us to its full peak by 20 us and decays after release with a 1 us
# time constant; the comparator pin swings half way from 10 us and rail to
# rail from 14 us.
proc signals::oscillation {folder vdd frequency peak} {
    variable pi
    set rows {}
    foreach t [signals::times 90e-6 45000] {
        set request [expr {$t >= 5e-6 && $t < 70e-6 ? $vdd : 0.0}]
        if {$t < 10e-6} {
            set envelope 0.0
        } elseif {$t < 20e-6} {
            set envelope [expr {$peak * ($t - 10e-6) / 10e-6}]
        } elseif {$t < 70e-6} {
            set envelope $peak
        } else {
            set envelope [expr {$peak * exp(-($t - 70e-6) / 1e-6)}]
        }
        set phase [expr {sin(2 * $pi * $frequency * $t)}]
        set output [expr {$envelope * $phase}]
        if {$t < 10e-6 || $t >= 70e-6} {
            set pin 0.0
        } elseif {$t < 14e-6} {
            set pin [expr {$phase > 0 ? 0.6 * $vdd : 0.4 * $vdd}]
        } else {
            set pin [expr {$phase > 0 ? $vdd : 0.0}]
        }
        lappend rows [list $t $output $pin $request]
    }
    signals::write $folder test.txt {time output oscillator request} $rows
}

# supply ramp to vdd over 10 us, outputs off VCM by 0.3 V decaying with the
# given time constants from 12 us
proc signals::powerup {folder vdd tau_p tau_n {reference_share 0.6}} {
    set rows {}
    foreach t [signals::times 60e-6 12000] {
        set supply [expr {$vdd * min(1.0, $t / 10e-6)}]
        set p [expr {$t < 12e-6 ? -0.3 : -0.3 * exp(-($t - 12e-6) / $tau_p)}]
        set n [expr {$t < 12e-6 ? 0.3 : 0.3 * exp(-($t - 12e-6) / $tau_n)}]
        lappend rows [list $t $supply $p $n [expr {$reference_share * $supply}]]
    }
    signals::write $folder powerup.txt {time supply outp outn reference} $rows
}

# return ratio of a two-pole negative feedback loop, as the cmfb bench
# writes it
proc signals::loop {folder name gain p1 p2} {
    variable pi
    set rows {}
    for {set i 0} {$i <= 300} {incr i} {
        set f [expr {1e3 * pow(10, 6.0 * $i / 300)}]
        set magnitude [expr {$gain / sqrt((1 + pow($f / $p1, 2)) * (1 + pow($f / $p2, 2)))}]
        set lag [expr {(atan($f / $p1) + atan($f / $p2)) * 180 / $pi}]
        lappend rows [list $f [expr {20 * log10($magnitude)}] [expr {180 - $lag}]]
    }
    signals::write $folder $name {frequency magnitude phase} $rows
}
