proc fail {message} {
    puts stderr "post_comparator: $message"
    exit 1
}

proc read_table {path wanted} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set names [lindex $lines 0]
    foreach name $wanted {
        if {[lsearch -exact $names $name] < 0} { fail "no column $name in $path" }
    }
    set count 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} { fail "row of [llength $line] fields under [llength $names] names in $path" }
        foreach name $names value $line {
            if {![string is double -strict $value]} { fail "not a number: $value in $path" }
            lappend columns($name) $value
        }
        incr count
    }
    if {$count < 2} { fail "no waveform in $path" }
    set table {}
    foreach name $wanted { dict set table $name $columns($name) }
    return $table
}

# crossings of level as {time direction value}, with value the other column interpolated there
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
    set sweep_path [file join $env(SIGNOFF_DIR) comparator_sweep.txt]
    set run_path [file join $env(SIGNOFF_DIR) comparator_run.txt]
} else {
    fail "give the sweep and run files, or set SIGNOFF_DIR"
}
set sweep [read_table $sweep_path {time v(vdd) difference v(out)}]
set run [read_table $run_path {time v(vdd) difference v(marker) v(en) v(out) i(vcomparator)}]

# hysteresis
set half [expr {[lindex [dict get $sweep v(vdd)] 0] / 2}]
set sweep_times [dict get $sweep time]
set sweep_differences [dict get $sweep difference]
set sweep_edges [crossings $sweep_times [dict get $sweep v(out)] $half $sweep_differences]
set first_rise [lsearch -index 1 -exact $sweep_edges rise]
if {$first_rise < 0} { fail "OUT never rises in the threshold sweep" }
set following_fall [lsearch -index 1 -exact -start $first_rise $sweep_edges fall]
if {$following_fall < 0} { fail "OUT never falls after its first rise in the threshold sweep" }
set upper [lindex $sweep_edges $first_rise 2]
set lower [lindex $sweep_edges $following_fall 2]

# delay from each marker edge to the next OUT edge of the same sense
set times [dict get $run time]
set half [expr {[lindex [dict get $run v(vdd)] 0] / 2}]
set output_edges [crossings $times [dict get $run v(out)] $half]
set marker_edges [crossings $times [dict get $run v(marker)] 0.5]
if {[llength $marker_edges] < 2} { fail "fewer than two input steps in $run_path" }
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
    if {$response eq {} || [lindex $response 0] > $limit} { fail "OUT does not answer the input step at $start s" }
    if {[lindex $response 1] ne $direction} { fail "OUT answers the input $direction at $start s with a [lindex $response 1]" }
    set delay_max [expr {max($delay_max, [lindex $response 0] - $start)}]
}

# supply current over the settled second half of the hold before each step
set currents [dict get $run i(vcomparator)]
set supply_max -inf
set previous [lindex $times 0]
foreach marker $marker_edges {
    set edge [lindex $marker 0]
    set supply_max [expr {max($supply_max, [average $times $currents [expr {($previous + $edge) / 2}] $edge])}]
    set previous $edge
}

# disabled, with 200 ns allowed for OUT to fall after EN
set enable_edges [crossings $times [dict get $run v(en)] $half]
if {[llength $enable_edges] != 1 || [lindex $enable_edges 0 1] ne "fall"} { fail "EN must fall exactly once in $run_path" }
set disable [lindex $enable_edges 0 0]
set settled [expr {$disable + 200e-9}]
set end [lindex $times end]
if {$end - $settled < 1e-6} { fail "less than 1 us of disabled waveform in $run_path" }
set off_level -inf
foreach time $times level [dict get $run v(out)] {
    if {$time >= $settled} { set off_level [expr {max($off_level, $level)}] }
}
set off_supply [average $times $currents $settled $end]

# edges beyond one for each crossing of the hysteresis band
set expected [expr {[traversals $sweep_times $sweep_differences $upper $lower inf]
                    + [traversals $times [dict get $run difference] $upper $lower $disable]}]
set extra [expr {[llength $sweep_edges] + [edges_before $output_edges $disable] - $expected}]

puts [format "hysteresis_mv = %.4g" [expr {($upper - $lower) * 1e3}]]
puts [format "delay_ns = %.4g" [expr {$delay_max * 1e9}]]
puts [format "supply_ua = %.4g" [expr {$supply_max * 1e6}]]
puts [format "off_level = %.4g" $off_level]
puts [format "off_supply_na = %.4g" [expr {$off_supply * 1e9}]]
puts "extra_edges = $extra"
