proc fail {message} {
    puts stderr "post_tgate: $message"
    exit 1
}

proc read_table {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set names [lindex $lines 0]
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} { fail "row of [llength $line] fields under [llength $names] names in $path" }
        foreach value $line {
            if {![string is double -strict $value]} { fail "not a number: $value in $path" }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} { fail "no sweep in $path" }
    return [list $names $rows]
}

proc column {names name} {
    set index [lsearch -exact $names $name]
    if {$index < 0} { fail "no column $name" }
    return $index
}

if {$argc > 0} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) tgate_sweep.txt]
} else {
    fail "no sweep file given and SIGNOFF_DIR is not set"
}
lassign [read_table $path] names rows

set supply [column $names v(vdd)]
set a_on [column $names v(a_on)]
set b_on [column $names v(b_on)]
set load [column $names i(vload)]
set a_off [column $names v(a_off)]
set leak [column $names i(vacross)]

# signal window
set vdd [lindex $rows 0 $supply]
set low 0.6
set high [expr {min(1.5, $vdd - 0.3)}]
if {$high <= $low} { fail "supply $vdd leaves no signal window" }

# closed gate
set ron_max -1
set first inf
set last -inf
foreach row $rows {
    set v [lindex $row $a_on]
    if {$v < $low || $v > $high} continue
    set current [lindex $row $load]
    if {abs($current) < 1e-12} { fail "no current through the closed gate at $v V" }
    set ron [expr {([lindex $row $a_on] - [lindex $row $b_on]) / $current}]
    if {$ron <= 0} { fail "on-resistance of $ron at $v V, so the current and the drop disagree in sign" }
    set ron_max [expr {max($ron_max, $ron)}]
    set first [expr {min($first, $v)}]
    set last [expr {max($last, $v)}]
}
# the sweep must reach both ends of the window within one 50 mV step
if {$first > $low + 0.05 || $last < $high - 0.05} { fail "sweep covers $first to $last V, not $low to $high V" }

# open gate
set leak_max -1
foreach row $rows {
    set v [lindex $row $a_off]
    if {$v < $low || $v > $high} continue
    set leak_max [expr {max($leak_max, abs([lindex $row $leak]))}]
}
if {$leak_max < 0} { fail "no open-gate point in $low to $high V" }

puts [format "ron_max_kohm = %.4g" [expr {$ron_max / 1e3}]]
puts [format "off_leak_na = %.4g" [expr {$leak_max / 1e-9}]]
