package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]
set pi [expr {acos(-1)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# samples with uneven steps, as ngspice writes them
proc uneven_times {stop count} {
    set times {}
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {double($i) / $count}]
        lappend times [expr {$stop * ($x + 0.02 * $x * (1 - $x) * sin(37 * $x))}]
    }
    return $times
}

proc signal {times script} {
    set values {}
    foreach t $times {
        lappend values [apply [list t $script] $t]
    }
    return $values
}

# reading tables
test table-good {a table reads by name} -body {
    set table [measure::read_table [file join $cases table_good.txt]]
    list [measure::column $table time] [measure::column $table v(out)]
} -result {{0.0 1e-6 2e-6} {0.5 -0.25 1.0}}

test table-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {no data file*}

test table-garbled {a value that is no number fails} -body {
    measure::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test table-ragged {a short row fails} -body {
    measure::read_table [file join $cases table_ragged.txt]
} -returnCodes error -match glob -result {*has 1 values for 2 names}

test table-empty {a header alone fails} -body {
    measure::read_table [file join $cases table_header_only.txt]
} -returnCodes error -match glob -result {*fewer than two rows*}

test column-absent {an absent vector fails} -body {
    measure::column [measure::read_table [file join $cases table_good.txt]] v(missing)
} -returnCodes error -match glob -result {no vector 'v(missing)'*}

# tones and distortion
test tone-amplitude {a 0.3 V tone on uneven steps reads 0.3 V} -body {
    set times [uneven_times 400e-6 8000]
    set values [signal $times {expr {0.1 + 0.3 * sin(2 * acos(-1) * 5e3 * $t)}}]
    near [lindex [measure::tone $times $values 5e3 200e-6 400e-6] 0] 0.3 1e-4
} -result 1

test tone-partial-window {a window of a fractional number of periods fails} -body {
    set times [uneven_times 400e-6 800]
    measure::tone $times [signal $times {expr {sin($t)}}] 5e3 200e-6 390e-6
} -returnCodes error -match glob -result {*periods*}

test thd-known {harmonics of 1% and 0.5% give -39.03 dB} -body {
    set times [uneven_times 400e-6 20000]
    set values [signal $times {
        set w [expr {2 * acos(-1) * 5e3}]
        expr {0.3 * sin($w * $t) + 0.003 * sin(2 * $w * $t + 0.4) + 0.0015 * cos(3 * $w * $t)}
    }]
    lassign [measure::thd $times $values 5e3 200e-6 400e-6] total harmonics
    list [near $total -39.03 0.02] [near [lindex $harmonics 0] -40.0 0.02] \
        [near [lindex $harmonics 1] -46.02 0.02] [expr {[lindex $harmonics 2] < -90}]
} -result {1 1 1 1}

test average-known {a ramp with a sine averages to its midpoint} -body {
    set times [uneven_times 100e-6 5000]
    set values [signal $times {expr {2.0 * $t / 100e-6 + 0.5 * sin(2 * acos(-1) * 50e3 * $t)}}]
    near [measure::average $times $values 20e-6 80e-6] 1.0 1e-4
} -result 1

test average-outside {a window beyond the data fails} -body {
    measure::average {0 1 2} {1 1 1} 1 3
} -returnCodes error -match glob -result {*outside the data*}

# cutoff
proc butterworth {f0 gain_db} {
    set fs {}
    set gains {}
    for {set i 0} {$i <= 200} {incr i} {
        set f [expr {1e3 * pow(10, 4.0 * $i / 200)}]
        set x [expr {$f / $f0}]
        lappend fs $f
        lappend gains [expr {$gain_db - 10 * log10(1 + pow($x, 4))}]
    }
    return [list $fs $gains]
}

test cutoff-butterworth {a 500 kHz Butterworth reads 500 kHz} -body {
    lassign [butterworth 500e3 0] fs gains
    near [measure::cutoff $fs $gains 5e3] 500e3 2e3
} -result 1

test cutoff-offset {passband gain does not move the cutoff} -body {
    lassign [butterworth 250e3 -1.5] fs gains
    near [measure::cutoff $fs $gains 5e3] 250e3 1e3
} -result 1

test cutoff-never {a flat response fails} -body {
    measure::cutoff {1e3 1e4 1e5 1e6} {0 0 -1 -2} 5e3
} -returnCodes error -match glob -result {*never falls*}

# edges, frequency and settling
test crossings-edges {rising and falling edges are told apart} -body {
    set times {0 1 2 3 4 5 6}
    set values {0 1 1 0 0 1 1}
    list [measure::crossings $times $values 0.5 rising] [measure::crossings $times $values 0.5 falling]
} -result {{0.5 4.5} 2.5}

test crossings-direction {a wrong direction fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {direction must be*}

test frequency-sine {a 480 kHz sine reads 480 kHz} -body {
    set times [uneven_times 40e-6 40000]
    set values [signal $times {expr {0.9 + 0.2 * sin(2 * acos(-1) * 480e3 * $t + 1)}}]
    near [measure::frequency $times $values 0.9 10e-6 40e-6] 480e3 100
} -result 1

test frequency-window {edges outside the window are not counted} -body {
    set times [uneven_times 40e-6 40000]
    set values [signal $times {
        expr {$t < 20e-6 ? sin(2 * acos(-1) * 1e6 * $t) : sin(2 * acos(-1) * 250e3 * $t)}
    }]
    list [near [measure::frequency $times $values 0 0 19e-6] 1e6 1e3] \
        [near [measure::frequency $times $values 0 21e-6 40e-6] 250e3 300]
} -result {1 1}

test frequency-short {too few edges fail} -body {
    measure::frequency {0 1 2 3} {0 1 0 1} 0.5 0 3
} -returnCodes error -match glob -result {*rising edges*}

test peaks-growing {peaks of a growing sine follow its envelope} -body {
    set times {}
    for {set i 0} {$i <= 20000} {incr i} {
        lappend times [expr {$i * 1e-9}]
    }
    set values [signal $times {expr {(0.1 + 1e4 * $t) * sin(2 * acos(-1) * 1e6 * $t + 0.3)}}]
    set peaks [measure::peaks $times $values]
    set first [lindex $peaks 0]
    set last [lindex $peaks end]
    list [llength $peaks] [near [lindex $first 1] [expr {0.1 + 1e4 * [lindex $first 0]}] 2e-4] \
        [near [lindex $last 1] [expr {0.1 + 1e4 * [lindex $last 0]}] 2e-4]
} -result {39 1 1}

test steady-from {a dip restarts the steady run} -body {
    set peaks {{1 0.5} {2 0.95} {3 0.8} {4 0.95} {5 1.0} {6 1.0} {7 0.2}}
    measure::steady_from $peaks 0.9 6.5
} -result 4

test steady-never {peaks that never reach the level fail} -body {
    measure::steady_from {{1 0.5} {2 0.6}} 0.9 3
} -returnCodes error -match glob -result {*never stay*}

test rail-from-late-swing {a half swing before full swing is not rail to rail} -body {
    set times {}
    for {set i 0} {$i <= 20000} {incr i} {
        lappend times [expr {$i * 1e-9}]
    }
    # half swing for 5 us, then full swing
    set values [signal $times {
        set phase [expr {fmod($t, 1e-6) < 0.5e-6}]
        expr {$t < 5e-6 ? 0.6 + 0.6 * $phase : 1.8 * $phase}
    }]
    set from [measure::rail_from $times $values 0.18 1.62 1e-6 20e-6]
    expr {$from > 4.9e-6 && $from < 6.1e-6}
} -result 1

test rail-from-wrong-period {a clock far from the expected period fails} -body {
    set times {}
    for {set i 0} {$i <= 20000} {incr i} {
        lappend times [expr {$i * 1e-9}]
    }
    set values [signal $times {expr {fmod($t, 2e-6) < 1e-6 ? 1.8 : 0.0}}]
    measure::rail_from $times $values 0.18 1.62 1e-6 20e-6
} -returnCodes error -match glob -result {*never swings*}

test settle-exponential {a 1 us decay to 20 mV settles at ln 25 us} -body {
    set times {}
    for {set i 0} {$i <= 10000} {incr i} {
        lappend times [expr {$i * 1e-9}]
    }
    set values [signal $times {expr {1.0 + 0.5 * exp(-$t / 1e-6)}}]
    near [measure::settle $times $values 1.0 0.02] [expr {log(25) * 1e-6}] 2e-9
} -result 1

test settle-never {a signal that leaves the band at the end fails} -body {
    measure::settle {0 1 2} {0 0 1} 0 0.1
} -returnCodes error -match glob -result {never settles*}

# phase margin
proc loop {gain p1 p2} {
    set fs {}
    set magnitudes {}
    set phases {}
    for {set i 0} {$i <= 600} {incr i} {
        set f [expr {10 * pow(10, 7.0 * $i / 600)}]
        set a1 [expr {atan($f / $p1)}]
        set a2 [expr {atan($f / $p2)}]
        set m [expr {$gain / sqrt((1 + pow($f / $p1, 2)) * (1 + pow($f / $p2, 2)))}]
        lappend fs $f
        lappend magnitudes [expr {20 * log10($m)}]
        # returned over injected is minus the loop gain
        lappend phases [measure::wrap [expr {180 - ($a1 + $a2) * 180 / acos(-1)}]]
    }
    return [list $fs $magnitudes $phases]
}

proc expected_margin {gain p1 p2} {
    set low 1.0
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set m [expr {$gain / sqrt((1 + pow($f / $p1, 2)) * (1 + pow($f / $p2, 2)))}]
        if {$m > 1} {set low $f} else {set high $f}
    }
    expr {180 - (atan($f / $p1) + atan($f / $p2)) * 180 / acos(-1)}
}

test margin-two-poles {two poles give their analytic margin} -body {
    lassign [loop 1000 1e3 1e6] fs magnitudes phases
    near [measure::phase_margin $fs $magnitudes $phases] [expected_margin 1000 1e3 1e6] 0.5
} -result 1

test margin-low {a second pole near crossover gives a low margin} -body {
    lassign [loop 1000 1e3 2e5] fs magnitudes phases
    set margin [measure::phase_margin $fs $magnitudes $phases]
    list [near $margin [expected_margin 1000 1e3 2e5] 0.5] [expr {$margin < 45}]
} -result {1 1}

test margin-positive-feedback {a loop with no inversion fails} -body {
    measure::phase_margin {1 10 100} {20 0 -20} {0 -45 -90}
} -returnCodes error -match glob -result {*not negative feedback}

test margin-no-crossing {a loop that never reaches unity fails} -body {
    measure::phase_margin {1 10 100} {40 30 20} {180 170 160}
} -returnCodes error -match glob -result {*never falls to unity}

test wrap-range {angles wrap into -180 to 180} -body {
    list [measure::wrap 190] [measure::wrap -190] [measure::wrap 540] [measure::wrap 90]
} -result {-170.0 170.0 180.0 90.0}

# ngspice logs
set clean_log "Circuit: * filter\nDoing analysis at TEMP = 27.000000\nWarning: Eta0 = -0.03 is negative.\nNo. of Data Rows : 161\n"

test ngspice-clean {a log with warnings alone passes} -body {
    measure::ngspice_failure $clean_log
} -result {}

test ngspice-transient-op {an operating point from the transient fallback fails} -body {
    measure::ngspice_failure "$clean_log  Note: Transient op started\nNo. of Data Rows : 11\n"
} -result {'Note: Transient op started'}

test ngspice-error-line {an error line fails, whole} -body {
    measure::ngspice_failure "${clean_log}Error: no such vector output\n"
} -result {'Error: no such vector output'}

test ngspice-aborted {an aborted analysis fails} -body {
    measure::ngspice_failure "doAnalyses: TRAN:  Timestep too small\n$clean_log"
} -result {'doAnalyses: TRAN:  Timestep too small'}

test ngspice-error-word {an error inside a node name passes} -body {
    measure::ngspice_failure "${clean_log}v(xerror_amp) = 0.9\n"
} -result {}

test ngspice-empty {an empty log fails} -body {
    measure::ngspice_failure " \n"
} -result {an empty log}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
