source [file join [file dirname [info script]] measure.tcl]

# Crossings of level as {time direction value}, with value the other column
# interpolated there. A sample at the level counts as high, so rises and falls
# alternate, which measure::crossings does not promise.
proc crossings {times values level {other {}}} {
    if {$other eq {}} { set other $values }
    set found {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set before [lindex $values [expr {$i - 1}]]
        set after [lindex $values $i]
        if {$before < $level && $after >= $level} {
            set direction rise
        } elseif {$before >= $level && $after < $level} {
            set direction fall
        } else {
            continue
        }
        set share [expr {($level - $before) / ($after - $before)}]
        set t0 [lindex $times [expr {$i - 1}]]
        set x0 [lindex $other [expr {$i - 1}]]
        set time [expr {$t0 + $share * ([lindex $times $i] - $t0)}]
        set value [expr {$x0 + $share * ([lindex $other $i] - $x0)}]
        lappend found [list $time $direction $value]
    }
    return $found
}

# edges a clean comparator with these thresholds must make, up to time limit
proc traversals {times differences upper lower limit} {
    set state none
    set count 0
    foreach time $times difference $differences {
        if {$time > $limit} break
        if {$difference > $upper} {
            if {$state eq "low"} { incr count }
            set state high
        } elseif {$difference < $lower} {
            if {$state eq "high"} { incr count }
            set state low
        }
    }
    return $count
}

proc edges_before {edges limit} {
    set count 0
    foreach edge $edges {
        if {[lindex $edge 0] <= $limit} { incr count }
    }
    return $count
}

# Mean over the window, with a step cut by the window taking the mean of its
# whole step. Keep this rather than measure::average, which interpolates the
# cut ends and so would move supply_ua and off_supply_na slightly.
proc average {times values start stop} {
    set area 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [expr {max([lindex $times [expr {$i - 1}]], $start)}]
        set t1 [expr {min([lindex $times $i], $stop)}]
        if {$t1 <= $t0} continue
        set area [expr {$area + 0.5 * ([lindex $values [expr {$i - 1}]] + [lindex $values $i]) * ($t1 - $t0)}]
    }
    return [expr {$area / ($stop - $start)}]
}

if {$argc == 2} {
    lassign $argv sweep_path run_path
} elseif {$argc == 0 && [info exists env(SIGNOFF_DIR)]} {
    set sweep_path [measure::run_file comparator_sweep.txt]
    set run_path [measure::run_file comparator_run.txt]
} else {
    error "give the sweep and run files, or set SIGNOFF_DIR"
}
set sweep [measure::read_table $sweep_path]
set sweep_times [measure::column $sweep time]
set sweep_supply [measure::column $sweep v(vdd)]
set sweep_differences [measure::column $sweep difference]
set sweep_output [measure::column $sweep v(out)]
set run [measure::read_table $run_path]
set times [measure::column $run time]
set supply [measure::column $run v(vdd)]
set differences [measure::column $run difference]
set markers [measure::column $run v(marker)]
set enables [measure::column $run v(en)]
set output [measure::column $run v(out)]
set currents [measure::column $run i(vcomparator)]

# hysteresis
set half [expr {[lindex $sweep_supply 0] / 2}]
set sweep_edges [crossings $sweep_times $sweep_output $half $sweep_differences]
set first_rise [lsearch -index 1 -exact $sweep_edges rise]
if {$first_rise < 0} { error "OUT never rises in the threshold sweep" }
set following_fall [lsearch -index 1 -exact -start $first_rise $sweep_edges fall]
if {$following_fall < 0} { error "OUT never falls after its first rise in the threshold sweep" }
set upper [lindex $sweep_edges $first_rise 2]
set lower [lindex $sweep_edges $following_fall 2]

# delay from each marker edge to the next OUT edge of the same sense
set half [expr {[lindex $supply 0] / 2}]
set output_edges [crossings $times $output $half]
set marker_edges [crossings $times $markers 0.5]
if {[llength $marker_edges] < 2} { error "fewer than two input steps in $run_path" }
set delay_max -1
for {set i 0} {$i < [llength $marker_edges]} {incr i} {
    lassign [lindex $marker_edges $i] start direction
    set limit [expr {$i + 1 < [llength $marker_edges] ? [lindex $marker_edges [expr {$i + 1}] 0] : inf}]
    set response {}
    foreach edge $output_edges {
        if {[lindex $edge 0] > $start} {
            set response $edge
            break
        }
    }
    if {$response eq {} || [lindex $response 0] > $limit} { error "OUT does not answer the input step at $start s" }
    if {[lindex $response 1] ne $direction} { error "OUT answers the input $direction at $start s with a [lindex $response 1]" }
    set delay_max [expr {max($delay_max, [lindex $response 0] - $start)}]
}

# supply current over the settled second half of the hold before each step
set supply_max -inf
set previous [lindex $times 0]
foreach marker $marker_edges {
    set edge [lindex $marker 0]
    set supply_max [expr {max($supply_max, [average $times $currents [expr {($previous + $edge) / 2}] $edge])}]
    set previous $edge
}

# disabled, with 200 ns allowed for OUT to fall after EN
set enable_edges [crossings $times $enables $half]
if {[llength $enable_edges] != 1 || [lindex $enable_edges 0 1] ne "fall"} { error "EN must fall exactly once in $run_path" }
set disable [lindex $enable_edges 0 0]
set settled [expr {$disable + 200e-9}]
set end [lindex $times end]
if {$end - $settled < 1e-6} { error "less than 1 us of disabled waveform in $run_path" }
set off_level -inf
foreach time $times level $output {
    if {$time >= $settled} { set off_level [expr {max($off_level, $level)}] }
}
set off_supply [average $times $currents $settled $end]

# edges beyond one for each crossing of the hysteresis band
set expected [expr {[traversals $sweep_times $sweep_differences $upper $lower inf]
                    + [traversals $times $differences $upper $lower $disable]}]
set extra [expr {[llength $sweep_edges] + [edges_before $output_edges $disable] - $expected}]

measure::figure hysteresis_mv [expr {($upper - $lower) * 1e3}]
measure::figure delay_ns [expr {$delay_max * 1e9}]
measure::figure supply_ua [expr {$supply_max * 1e6}]
measure::figure off_level $off_level
measure::figure off_supply_na [expr {$off_supply * 1e9}]
measure::figure extra_edges $extra %d
