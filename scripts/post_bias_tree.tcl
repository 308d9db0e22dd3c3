source [file join [file dirname [info script]] measure.tcl]

set sourced {ibn1 ibn2 ibn3 ibn4 icomp}
set sunk {ibp1 ibp2 ibp3 ibp4}
set outputs [concat $sourced $sunk]
set halved {ibn3 ibp3}
set columns {v-sweep v(vdd) i(vibias) i(bikick) i(vtree)}
foreach output $outputs { lappend columns i(b$output) }

# one run with every column and at least three load positions
proc load {path names} {
    set table [measure::read_table $path]
    foreach name $names { measure::column $table $name }
    if {[llength [measure::column $table v-sweep]] < 3} { error "fewer than three load positions in $path" }
    return $table
}

if {$argc == 2} {
    lassign $argv normal_path test_path
} elseif {$argc == 0 && [info exists env(SIGNOFF_DIR)]} {
    set normal_path [measure::run_file bias_tree_normal.txt]
    set test_path [measure::run_file bias_tree_test.txt]
} else {
    error "give the normal and test files, or set SIGNOFF_DIR"
}
set normal [load $normal_path $columns]
set test [load $test_path $columns]

# load positions run from 0 (bottom of each range) to 1 (top)
set positions [measure::column $normal v-sweep]
if {$positions ne [measure::column $test v-sweep]} { error "the two runs load the outputs at different positions" }
if {abs([lindex $positions 0]) > 1e-6 || abs([lindex $positions end] - 1) > 1e-6} {
    error "loads cover [lindex $positions 0] to [lindex $positions end], not 0 to 1"
}
set middle -1
foreach position $positions {
    incr middle
    if {abs($position - 0.5) < 1e-6} break
}
if {abs([lindex $positions $middle] - 0.5) > 1e-6} { error "no load at the middle of the range" }

proc current {table output row} {
    return [lindex [measure::column $table i(b$output)] $row]
}

# error against the mirror ratio of the measured bench current
set error_max 0.0
set moved_max 0.0
for {set row 0} {$row < [llength $positions]} {incr row} {
    set unit [expr {[lindex [measure::column $normal i(vibias)] $row] / 10}]
    foreach output $outputs {
        set error_max [expr {max($error_max, abs([current $normal $output $row] / $unit - 1))}]
        if {$output in $halved} continue
        set error_max [expr {max($error_max, abs([current $test $output $row] / $unit - 1))}]
        set moved_max [expr {max($moved_max, abs([current $test $output $row] / [current $normal $output $row] - 1))}]
    }
}

# supply of the tree itself, less what it sources into the pins
set supply_max -inf
foreach table [list $normal $test] {
    for {set row 0} {$row < [llength $positions]} {incr row} {
        set own [expr {[lindex [measure::column $table i(vtree)] $row] - [lindex [measure::column $table i(bikick)] $row]}]
        foreach output $sourced {
            set own [expr {$own - [current $table $output $row]}]
        }
        set supply_max [expr {max($supply_max, $own)}]
    }
}

set kick_on [measure::column $normal i(bikick)]
set kick_off_max 0.0
foreach value [measure::column $test i(bikick)] {
    set kick_off_max [expr {max($kick_off_max, abs($value))}]
}

measure::figure ibias_ua [expr {[lindex [measure::column $normal i(vibias)] $middle] * 1e6}]
foreach output $outputs {
    measure::figure ${output}_ua [expr {[current $normal $output $middle] * 1e6}]
}
measure::figure error_pct [expr {$error_max * 100}] %.3g
foreach output $halved {
    measure::figure halving_ratio_$output [expr {[current $test $output $middle] / [current $normal $output $middle]}]
}
measure::figure moved_pct [expr {$moved_max * 100}] %.3g
measure::figure kick_on_ua [expr {[lindex $kick_on $middle] * 1e6}]
measure::figure kick_on_min_ua [expr {[tcl::mathfunc::min {*}$kick_on] * 1e6}]
measure::figure kick_off_na [expr {$kick_off_max * 1e9}]
measure::figure tree_supply_ua [expr {$supply_max * 1e6}]
