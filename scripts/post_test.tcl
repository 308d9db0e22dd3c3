source [file join [file dirname [info script]] measure.tcl]

if {![info exists env(SIGNOFF_VDD)]} {
    error "SIGNOFF_VDD is not set"
}
set vdd $env(SIGNOFF_VDD)

# cutoff of the same deck, in normal mode
set response [measure::read_table [measure::run_file ac.txt]]
set cutoff [measure::cutoff [measure::column $response frequency] [measure::column $response gain] 5e3]

set table [measure::read_table [measure::run_file test.txt]]
set times [measure::column $table time]
set output [measure::column $table output]
set oscillator [measure::column $table oscillator]
set request [measure::column $table request]

set requested [lindex [measure::crossings $times $request [expr {$vdd / 2}] rising] 0]
set released [lindex [measure::crossings $times $request [expr {$vdd / 2}] falling] 0]
if {$requested eq "" || $released eq ""} {
    error "the test pin does not rise and fall in the run"
}

# settled oscillation over the last 25 us of test mode
set settled_from [expr {$released - 25e-6}]
set frequency [measure::frequency $times $oscillator [expr {$vdd / 2}] $settled_from $released]
set peaks [lmap peak [measure::peaks $times $output] {
    expr {[lindex $peak 0] >= $requested ? $peak : [continue]}
}]
set settled [lmap peak $peaks {
    expr {[lindex $peak 0] >= $settled_from && [lindex $peak 0] <= $released ? [lindex $peak 1] : [continue]}
}]
if {[llength $settled] < 4} {
    error "only [llength $settled] half cycles in the settled window"
}
set amplitude [expr {[tcl::mathop::+ {*}$settled] / [llength $settled]}]

# start-up: full amplitude and a clean rail-to-rail pin
set full [measure::steady_from $peaks [expr {0.9 * $amplitude}] $released]
set rail [measure::rail_from $times $oscillator [expr {0.1 * $vdd}] [expr {0.9 * $vdd}] \
    [expr {1.0 / $frequency}] $released]
set started [expr {max($full, $rail)}]

# recovery after release, to the output of the last 2 us of the run
set end [lindex $times end]
set final [measure::average $times $output [expr {$end - 2e-6}] $end]
set after [lsearch -sorted -real -bisect $times $released]
set recovered [measure::settle [lrange $times $after end] [lrange $output $after end] $final 0.02]

measure::figure freq_ratio [expr {$frequency / $cutoff}]
measure::figure startup_us [expr {1e6 * ($started - $requested)}]
measure::figure frequency_khz [expr {$frequency / 1e3}]
measure::figure amplitude_mvpp [expr {2e3 * $amplitude}]
measure::figure recovery_us [expr {1e6 * ($recovered - $released)}]
