# Writes synthetic runs of the logic bench in the format that ngspice's
# wrdata gives with wr_singlescale and wr_vecnames. Digital waveforms change
# with 1 ns ramps, so their crossings of half the supply lie 0.5 ns after the
# change, and analog waveforms are sampled every 20 ns.

namespace eval logic_runs {
    variable ramp 1e-9
    variable step 20e-9
    variable vdd 1.8
    variable vcm 1.08
    variable outputs {comp_en test_bias norm rev kick}
    variable words {
        NORMAL   {0 0 1 0 0}
        ARMED    {1 1 0 0 0}
        REVERSED {1 1 0 1 0}
        KICKED   {1 1 0 1 1}
        RELEASED {0 1 0 0 0}
    }
}

# breakpoints of a logic waveform from its first level and its change times
proc logic_runs::digital {initial changes} {
    variable ramp
    variable vdd
    set level $initial
    set points [list 0.0 [expr {$level * $vdd}]]
    foreach t $changes {
        lappend points $t [expr {$level * $vdd}]
        set level [expr {!$level}]
        lappend points [expr {$t + $ramp}] [expr {$level * $vdd}]
    }
    return $points
}

# rising edges at first and every period after, up to stop
proc logic_runs::clock {first period stop} {
    set changes {}
    for {set t $first} {$t < $stop} {set t [expr {$t + $period}]} {
        lappend changes $t [expr {$t + $period / 2.0}]
    }
    logic_runs::digital 0 $changes
}

# the output word of a state, or the word itself, as a list of bits
proc logic_runs::word {state} {
    variable words
    if {[dict exists $words $state]} {
        return [dict get $words $state]
    }
    split $state {}
}

# Each output's breakpoints from a list of times and states, each state
# taken after the delay from its time. A state may be a word of five bits.
proc logic_runs::states {sequence {delay 0.4e-9}} {
    variable outputs
    set result {}
    set previous [logic_runs::word [lindex $sequence 1]]
    foreach output $outputs bit $previous {
        dict set result $output [list $bit {}]
    }
    foreach {t state} [lrange $sequence 2 end] {
        set word [logic_runs::word $state]
        foreach output $outputs old $previous new $word {
            if {$old != $new} {
                lassign [dict get $result $output] initial changes
                lappend changes [expr {$t + $delay}]
                dict set result $output [list $initial $changes]
            }
        }
        set previous $word
    }
    dict map {output entry} $result {
        logic_runs::digital {*}$entry
    }
}

# square wave between the rails at frequency from start to stop, low outside
proc logic_runs::square {frequency start stop} {
    set changes {}
    set half [expr {0.5 / $frequency}]
    for {set t $start} {$t + $half < $stop} {set t [expr {$t + 2 * $half}]} {
        lappend changes $t [expr {$t + $half}]
    }
    logic_runs::digital 0 $changes
}

proc logic_runs::level_at {points t} {
    set count [expr {[llength $points] / 2}]
    set low 0
    set high [expr {$count - 1}]
    if {$t <= [lindex $points 0]} {
        return [lindex $points 1]
    }
    if {$t >= [lindex $points end-1]} {
        return [lindex $points end]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $points [expr {2 * $middle}]] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $points [expr {2 * $low}]]
    set y0 [lindex $points [expr {2 * $low + 1}]]
    set t1 [lindex $points [expr {2 * $high}]]
    set y1 [lindex $points [expr {2 * $high + 1}]]
    if {$t1 == $t0} {
        return $y1
    }
    expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}
}

# Writes a run to folder/name. Each column is a vector name and either
# {points BREAKPOINTS} or {wave SCRIPT}, where the script gives the level at
# time t. Times are the breakpoints and a grid of the analog step.
proc logic_runs::write {folder name stop columns} {
    variable step
    set times {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        lappend times $t
    }
    foreach {vector column} $columns {
        lassign $column kind body
        if {$kind eq "points"} {
            foreach {t level} $body {
                if {$t <= $stop} {
                    lappend times $t
                }
            }
        }
    }
    set times [lsort -real -unique $times]
    file mkdir $folder
    set handle [open [file join $folder $name] w]
    puts $handle "time [join [dict keys $columns]]"
    foreach t $times {
        set row [list [format %.12e $t]]
        foreach {vector column} $columns {
            lassign $column kind body
            if {$kind eq "points"} {
                set level [logic_runs::level_at $body $t]
            } else {
                set level [apply [list t $body] $t]
            }
            lappend row [format %.9e $level]
        }
        puts $handle [join $row " "]
    }
    close $handle
    return [file join $folder $name]
}

# A run at 1 MHz, rising edges at 0.5 us and every microsecond after, reset
# until 2 us, TEST rising at 4 us and falling at 30 us. The states change on
# the third edge after each TEST change. OSC_OUT runs at 500 kHz from 12 us
# until COMP_EN falls, and the outputs sit at the given offsets from VCM
# once NORMAL returns. Options replace the states, the reset, the offsets
# and OSC_OUT.
proc logic_runs::entry_exit {folder args} {
    variable vcm
    set options [dict merge {
        states {0 NORMAL 6.5e-6 ARMED 7.5e-6 REVERSED 8.5e-6 KICKED 32.5e-6 RELEASED 33.5e-6 NORMAL}
        reset {2e-6}
        test {4e-6 30e-6}
        offsets {0 0}
        oscillator {500e3 12e-6 32.5e-6}
        stop 40e-6
        name logic.txt
    } $args]
    set stop [dict get $options stop]
    set outputs [logic_runs::states [dict get $options states]]
    lassign [dict get $options offsets] offset_p offset_n
    set columns [list \
        v(clk) [list points [logic_runs::clock 0.5e-6 1e-6 $stop]] \
        v(rst_n) [list points [logic_runs::digital 0 [dict get $options reset]]] \
        v(test) [list points [logic_runs::digital 0 [dict get $options test]]]]
    foreach output {comp_en test_bias norm rev kick} {
        lappend columns v(xdut.$output) [list points [dict get $outputs $output]]
    }
    set settled [lindex [dict get $options states] end-1]
    lappend columns \
        v(outp) [list wave "expr {$vcm + (\$t >= $settled ? $offset_p : 0.1 * sin(3.1e6 * \$t))}"] \
        v(outn) [list wave "expr {$vcm + (\$t >= $settled ? $offset_n : -0.1 * sin(3.1e6 * \$t))}"] \
        v(vcm) [list wave "expr {$vcm}"] \
        v(osc_out) [list points [logic_runs::square {*}[dict get $options oscillator]]]
    logic_runs::write $folder [dict get $options name] $stop $columns
}
