proc fail {message} {
    puts stderr "post_bias_tree: $message"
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
    if {$count < 3} { fail "fewer than three load positions in $path" }
    set table {}
    foreach name $wanted { dict set table $name $columns($name) }
    return $table
}

set sourced {ibn1 ibn2 ibn3 ibn4 icomp}
set sunk {ibp1 ibp2 ibp3 ibp4}
set outputs [concat $sourced $sunk]
set halved {ibn3 ibp3}
set columns {v-sweep v(vdd) i(vibias) i(bikick) i(vtree)}
foreach output $outputs { lappend columns i(b$output) }

if {$argc == 2} {
    lassign $argv normal_path test_path
} elseif {$argc == 0 && [info exists env(SIGNOFF_DIR)]} {
    set normal_path [file join $env(SIGNOFF_DIR) bias_tree_normal.txt]
    set test_path [file join $env(SIGNOFF_DIR) bias_tree_test.txt]
} else {
    fail "give the normal and test files, or set SIGNOFF_DIR"
}
set normal [read_table $normal_path $columns]
set test [read_table $test_path $columns]

# load positions run from 0 (bottom of each range) to 1 (top)
set positions [dict get $normal v-sweep]
if {$positions ne [dict get $test v-sweep]} { fail "the two runs load the outputs at different positions" }
if {abs([lindex $positions 0]) > 1e-6 || abs([lindex $positions end] - 1) > 1e-6} {
    fail "loads cover [lindex $positions 0] to [lindex $positions end], not 0 to 1"
}
set middle -1
foreach position $positions {
    incr middle
    if {abs($position - 0.5) < 1e-6} break
}
if {abs([lindex $positions $middle] - 0.5) > 1e-6} { fail "no load at the middle of the range" }

proc current {table output row} {
    return [lindex [dict get $table i(b$output)] $row]
}

# error against the mirror ratio of the measured bench current
set error_max 0.0
set moved_max 0.0
for {set row 0} {$row < [llength $positions]} {incr row} {
    set unit [expr {[lindex [dict get $normal i(vibias)] $row] / 10}]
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
        set own [expr {[lindex [dict get $table i(vtree)] $row] - [lindex [dict get $table i(bikick)] $row]}]
        foreach output $sourced {
            set own [expr {$own - [current $table $output $row]}]
        }
        set supply_max [expr {max($supply_max, $own)}]
    }
}

set kick_on [dict get $normal i(bikick)]
set kick_off_max 0.0
foreach value [dict get $test i(bikick)] {
    set kick_off_max [expr {max($kick_off_max, abs($value))}]
}

puts [format "ibias_ua = %.4g" [expr {[lindex [dict get $normal i(vibias)] $middle] * 1e6}]]
foreach output $outputs {
    puts [format "%s_ua = %.4g" $output [expr {[current $normal $output $middle] * 1e6}]]
}
puts [format "error_pct = %.3g" [expr {$error_max * 100}]]
foreach output $halved {
    puts [format "halving_ratio_%s = %.4g" $output [expr {[current $test $output $middle] / [current $normal $output $middle]}]]
}
puts [format "moved_pct = %.3g" [expr {$moved_max * 100}]]
puts [format "kick_on_ua = %.4g" [expr {[lindex $kick_on $middle] * 1e6}]]
puts [format "kick_on_min_ua = %.4g" [expr {[tcl::mathfunc::min {*}$kick_on] * 1e6}]]
puts [format "kick_off_na = %.4g" [expr {$kick_off_max * 1e9}]]
puts [format "tree_supply_ua = %.4g" [expr {$supply_max * 1e6}]]
