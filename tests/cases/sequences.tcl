# Writes synthetic test_ctrl runs in the format that ngspice's wrdata gives
# with wr_singlescale and wr_vecnames. Each vector is a logic level and a
# list of time and level pairs, and every change is a 1 ns ramp, so crossings
# of half the supply lie 0.5 ns after the change.

namespace eval sequences {
    variable ramp 1e-9
    variable delay 2e-9
    variable stop 37e-6
    variable names {clock reset_n test comp_en test_bias norm rev kick}
}

# 1 MHz clock, rising at 0.5 us and every microsecond after, up to last
proc sequences::clock {{last 36.5e-6}} {
    set changes {}
    for {set k 0} {$k < 1000} {incr k} {
        set rise [expr {0.5e-6 + $k * 1e-6}]
        if {$rise > $last + 1e-9} {
            break
        }
        lappend changes $rise 1 [expr {$rise + 0.5e-6}] 0
    }
    return [list 0 $changes]
}

# output changes at the given times in microseconds, each after the delay
# from its clock edge or reset
proc sequences::output {initial microseconds} {
    variable delay
    set changes {}
    set level $initial
    foreach t $microseconds {
        set level [expr {!$level}]
        lappend changes [expr {$t * 1e-6 + $delay}] $level
    }
    return [list $initial $changes]
}

# A correct run of entry, exit, a reset during a second entry that is
# released with TEST high, and a TEST pulse that ends during entry. TEST is
# taken at the edges at 4.5 and 5.5 us, so the outputs move two edges after
# it, from 6.5 us.
proc sequences::correct {} {
    dict set run clock [sequences::clock]
    dict set run reset_n {0 {2.2e-6 1 20.2e-6 0 21.3e-6 1}}
    dict set run test {0 {4e-6 1 12e-6 0 16e-6 1 26e-6 0 31e-6 1 32e-6 0}}
    dict set run comp_en [sequences::output 0 {6.5 14.5 18.5 20.2 23.5 28.5 33.5 34.5}]
    dict set run test_bias [sequences::output 0 {6.5 15.5 18.5 20.2 23.5 29.5 33.5 35.5}]
    dict set run norm [sequences::output 1 {6.5 15.5 18.5 20.2 23.5 29.5 33.5 35.5}]
    dict set run rev [sequences::output 0 {7.5 14.5 19.5 20.2 24.5 28.5}]
    dict set run kick [sequences::output 0 {8.5 14.5 25.5 28.5}]
    return $run
}

# REV rises on the edge on which NORM falls in the first entry
proc sequences::reversed_early {} {
    set run [sequences::correct]
    dict set run rev [sequences::output 0 {6.5 14.5 19.5 20.2 24.5 28.5}]
    return $run
}

# a REV pulse while NORM is high at 3.2 us and a NORM pulse while REV is high
# at 7.8 us, of the given widths in ns at half the supply
proc sequences::overlaps {rev_ns norm_ns} {
    set run [sequences::correct]
    lassign [dict get $run rev] initial changes
    lappend changes 3.2e-6 1 [expr {3.2e-6 + $rev_ns * 1e-9}] 0
    dict set run rev [list $initial $changes]
    lassign [dict get $run norm] initial changes
    lappend changes 7.8e-6 1 [expr {7.8e-6 + $norm_ns * 1e-9}] 0
    dict set run norm [list $initial $changes]
    return $run
}

# KICK with its low and high levels at the given fractions of the supply
proc sequences::weak_kick {low high} {
    set run [sequences::correct]
    lassign [dict get $run kick] initial changes
    set mapped [lmap {t level} $changes {list $t [expr {$level ? $high : $low}]}]
    dict set run kick [list [expr {$initial ? $high : $low}] [concat {*}$mapped]]
    return $run
}

proc sequences::norm_stuck_high {} {
    set run [sequences::correct]
    dict set run norm {1 {}}
    return $run
}

# the clock stops after its edge at 19.5 us while the run goes on
proc sequences::clock_stops {} {
    set run [sequences::correct]
    dict set run clock [sequences::clock 19.5e-6]
    return $run
}

proc sequences::no_clock {} {
    set run [sequences::correct]
    dict set run clock {0 {}}
    return $run
}

# level of one vector at each of the sorted times
proc sequences::levels {vector times vdd} {
    variable ramp
    lassign $vector level changes
    set changes [lsort -real -stride 2 -index 0 $changes]
    set values {}
    set from $level
    set to $level
    set start -1.0
    foreach t $times {
        while {[llength $changes] > 0 && [lindex $changes 0] <= $t} {
            set change [lindex $changes 0]
            set from [expr {$change < $start + $ramp ? $from + ($to - $from) * ($change - $start) / $ramp : $to}]
            lassign $changes start to
            set changes [lrange $changes 2 end]
        }
        if {$t < $start + $ramp} {
            set value [expr {$from + ($to - $from) * ($t - $start) / $ramp}]
        } else {
            set value $to
        }
        lappend values [expr {$vdd * $value}]
    }
    return $values
}

# Time points every 10 ns, with a small irregular offset as a simulator's
# steps have, and at both ends of every ramp, so that linear interpolation
# between the points gives the waveform exactly.
proc sequences::times {run} {
    variable ramp
    variable stop
    set times {}
    set count [expr {int(round($stop / 10e-9))}]
    for {set i 0} {$i <= $count} {incr i} {
        set offset [expr {$i > 0 && $i < $count ? 2e-9 * sin(37.0 * $i) : 0.0}]
        lappend times [expr {$i * 10e-9 + $offset}]
    }
    dict for {name vector} $run {
        foreach {t level} [lindex $vector 1] {
            lappend times $t [expr {$t + $ramp}]
        }
    }
    lsort -real -unique $times
}

# writes a run to folder/test_ctrl.txt, leaving out any vector in omit
proc sequences::write {folder run vdd {omit {}}} {
    variable names
    set times [sequences::times $run]
    set header time
    set columns [list $times]
    foreach name $names {
        if {$name in $omit} {
            continue
        }
        lappend header v($name)
        lappend columns [sequences::levels [dict get $run $name] $times $vdd]
    }
    file mkdir $folder
    set channel [open [file join $folder test_ctrl.txt] w]
    puts $channel [join $header " "]
    set count [llength $times]
    for {set i 0} {$i < $count} {incr i} {
        puts $channel [join [lmap column $columns {format %.10e [lindex $column $i]}] " "]
    }
    close $channel
}

# replaces one number half way through a written run by a garbled one
proc sequences::garble {folder} {
    set path [file join $folder test_ctrl.txt]
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set middle [expr {[llength $lines] / 2}]
    set values [lindex $lines $middle]
    lset values 6 [string map {0 O} [lindex $values 6]]
    lset lines $middle [join $values " "]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
