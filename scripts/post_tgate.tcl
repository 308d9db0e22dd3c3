source [file join [file dirname [info script]] measure.tcl]

if {$argc > 0} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [measure::run_file tgate_sweep.txt]
} else {
    error "no sweep file given and SIGNOFF_DIR is not set"
}
set table [measure::read_table $path]
set supplies [measure::column $table v(vdd)]
set closed_a [measure::column $table v(a_on)]
set closed_b [measure::column $table v(b_on)]
set loads [measure::column $table i(vload)]
set open_a [measure::column $table v(a_off)]
set leaks [measure::column $table i(vacross)]

# signal window
set vdd [lindex $supplies 0]
set low 0.6
set high [expr {min(1.5, $vdd - 0.3)}]
if {$high <= $low} { error "supply $vdd leaves no signal window" }

# closed gate
set ron_max -1
set first inf
set last -inf
foreach v $closed_a b $closed_b current $loads {
    if {$v < $low || $v > $high} continue
    if {abs($current) < 1e-12} { error "no current through the closed gate at $v V" }
    set ron [expr {($v - $b) / $current}]
    if {$ron <= 0} { error "on-resistance of $ron at $v V, so the current and the drop disagree in sign" }
    set ron_max [expr {max($ron_max, $ron)}]
    set first [expr {min($first, $v)}]
    set last [expr {max($last, $v)}]
}
# the sweep must reach both ends of the window within one 50 mV step
if {$first > $low + 0.05 || $last < $high - 0.05} { error "sweep covers $first to $last V, not $low to $high V" }

# open gate
set leak_max -1
foreach v $open_a leak $leaks {
    if {$v < $low || $v > $high} continue
    set leak_max [expr {max($leak_max, abs($leak))}]
}
if {$leak_max < 0} { error "no open-gate point in $low to $high V" }

measure::figure ron_max_kohm [expr {$ron_max / 1e3}]
measure::figure off_leak_na [expr {$leak_max / 1e-9}]
