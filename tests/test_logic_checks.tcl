package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_checks.tcl]
source [file join $root tests cases logic_runs.tcl]
set work [file join $root build tests logic_checks]
file delete -force $work
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a synthetic run read back as the bench reads it
proc load {name args} {
    global work
    set path [logic_runs::entry_exit [file join $work $name] {*}$args]
    logic::run [measure::read_table $path] 1.8
}

set correct [load correct]
set correct_expected [logic::expected $correct]

# waveforms
test level-between-samples {a level is interpolated between its two samples} -body {
    near [measure::level_at {0 1e-6 2e-6} {0 1.8 0.6} 1.5e-6] 1.2 1e-12
} -result 1

test level-outside {a time past the data is an error} -body {
    measure::level_at {0 1e-6} {0 1} 2e-6
} -returnCodes error -match glob -result {*outside the data*}

test intervals-below {a dip from 1 to 2 us reads as one interval} -body {
    lmap interval [measure::intervals_below {0 1e-6 1.001e-6 2e-6 2.001e-6 3e-6} {1.8 1.8 0 0 1.8 1.8} 0.9] {
        lmap t $interval {format %.4f [expr {$t * 1e6}]}
    }
} -result {{1.0005 2.0005}}

test median-order {the median does not depend on the order of its values} -body {
    list [measure::median {3 1 2}] [measure::median {1 2 3}] [measure::median {4 1 3 2}] [measure::median {1 2 3 4}]
} -result {2 2 2.5 2.5}

# reference
test reference-entry {ARMED is expected from the third edge after TEST rises, then one state a clock} -body {
    set states {}
    foreach {sample state} $correct_expected {
        if {$sample > 5e-6 && $sample < 10e-6} {
            lappend states [format %.1f [expr {$sample * 1e6}]] $state
        }
    }
    set states
} -result {5.0 NORMAL 6.0 NORMAL 7.0 ARMED 8.0 REVERSED 9.0 KICKED}

test reference-unknown-before-reset {no state is expected before the first edge in reset} -body {
    lindex $correct_expected 1
} -result NORMAL

test reference-exit {RELEASED is expected from the third edge after TEST falls, then NORMAL} -body {
    set states {}
    foreach {sample state} $correct_expected {
        if {$sample > 31e-6 && $sample < 35e-6} {
            lappend states $state
        }
    }
    set states
} -result {KICKED KICKED RELEASED NORMAL}

test reference-reset-between-edges {a reset between two edges is expected to act at once} -body {
    set run [load reset_between reset {2e-6 20.75e-6 21.25e-6} \
        states {0 NORMAL 6.5e-6 ARMED 7.5e-6 REVERSED 8.5e-6 KICKED 20.75e-6 NORMAL 23.5e-6 ARMED 24.5e-6 REVERSED \
            25.5e-6 KICKED 32.5e-6 RELEASED 33.5e-6 NORMAL}]
    set states {}
    foreach {sample state} [logic::expected $run] {
        if {$sample > 19e-6 && $sample < 26e-6} {
            lappend states $state
        }
    }
    set states
} -result {KICKED KICKED NORMAL NORMAL NORMAL ARMED REVERSED}

# sequence and order
test sequence-correct {a correct run passes the sequence and the order} -body {
    list [logic::check_sequence $correct $correct_expected 2.25e-6 29.75e-6] \
        [logic::check_order $correct $correct_expected 2.25e-6 29.75e-6 {NORMAL ARMED REVERSED KICKED}] \
        [logic::check_order $correct $correct_expected 29.75e-6 39.75e-6 {KICKED RELEASED NORMAL}]
} -result {{} {} {}}

set early [load reversed_early states {0 NORMAL 6.5e-6 REVERSED 7.5e-6 KICKED 32.5e-6 RELEASED 33.5e-6 NORMAL}]
set early_expected [logic::expected $early]

test sequence-reversed-early {REV rising on the edge on which NORM falls misses the sequence at two samples} -body {
    logic::check_sequence $early $early_expected 2.25e-6 29.75e-6
} -result {2 of 27 samples off the reference, first at 7 us REVERSED, expected ARMED}

test order-reversed-early {entry that skips ARMED misses the order} -body {
    logic::check_order $early $early_expected 2.25e-6 29.75e-6 {NORMAL ARMED REVERSED KICKED}
} -result {states NORMAL to REVERSED to KICKED, expected NORMAL to ARMED to REVERSED to KICKED}

test sequence-late {entry one clock late misses the sequence} -body {
    set run [load late states {0 NORMAL 7.5e-6 ARMED 8.5e-6 REVERSED 9.5e-6 KICKED 32.5e-6 RELEASED 33.5e-6 NORMAL}]
    logic::check_sequence $run [logic::expected $run] 2.25e-6 29.75e-6
} -result {3 of 27 samples off the reference, first at 7 us NORMAL, expected ARMED}

test sequence-unknown {an output at half the supply reads as unknown} -body {
    set path [logic_runs::entry_exit [file join $work unknown]]
    set table [measure::read_table $path]
    dict set table v(xdut.kick) [lmap level [dict get $table v(xdut.kick)] {expr {0.9}}]
    set run [logic::run $table 1.8]
    logic::check_sequence $run [logic::expected $run] 2.25e-6 29.75e-6
} -result {27 of 27 samples off the reference, first at 3 us unknown, expected NORMAL}

test sequence-empty-window {a window that holds no sample fails} -body {
    logic::check_sequence $correct $correct_expected 3.1e-6 3.2e-6
} -result {no sample in the window}

# overlap
test overlap-none {a correct run has no overlap} -body {
    logic::check_overlap $correct 0 40e-6
} -result {}

test overlap-longer-second {overlaps of 30 and 70 ns read 70 ns} -body {
    set run [load overlap_30_70 states {0 NORMAL 6.47e-6 00110 6.5e-6 ARMED 7.5e-6 REVERSED 8.5e-6 KICKED
        32.5e-6 RELEASED 33.43e-6 01110 33.5e-6 NORMAL}]
    logic::check_overlap $run 0 40e-6
} -result {NORM and REV high together for 70 ns}

test overlap-longer-first {overlaps of 70 and 30 ns read 70 ns} -body {
    set run [load overlap_70_30 states {0 NORMAL 6.43e-6 00110 6.5e-6 ARMED 7.5e-6 REVERSED 8.5e-6 KICKED
        32.5e-6 RELEASED 33.47e-6 01110 33.5e-6 NORMAL}]
    logic::check_overlap $run 0 40e-6
} -result {NORM and REV high together for 70 ns}

test overlap-window {an overlap outside the window is not judged} -body {
    set run [load overlap_outside states {0 NORMAL 6.43e-6 00110 6.5e-6 ARMED 7.5e-6 REVERSED 8.5e-6 KICKED
        32.5e-6 RELEASED 33.5e-6 NORMAL}]
    logic::check_overlap $run 10e-6 40e-6
} -result {}

# causes of output edges
test causes-correct {edges 0.4 ns after the clock have their cause} -body {
    logic::check_causes $correct 0 40e-6
} -result {}

test causes-late {a change 50 ns after the clock edge has no cause} -body {
    set run [load late_edge states {0 NORMAL 6.55e-6 ARMED 7.5e-6 REVERSED 8.5e-6 KICKED 32.5e-6 RELEASED 33.5e-6 NORMAL}]
    logic::check_causes $run 0 40e-6
} -result {3 output edges with no clock edge or reset fall before them, first comp_en rising at 6.5509 us}

# reset response
set reset_states {0 NORMAL 6.5e-6 ARMED 7.5e-6 REVERSED 8.5e-6 KICKED 20.75e-6 NORMAL 23.5e-6 ARMED 24.5e-6 REVERSED
    25.5e-6 KICKED 32.5e-6 RELEASED 33.5e-6 NORMAL}

test reset-at-once {NORMAL 0.4 ns after RST_N falls between edges passes} -body {
    set run [load reset_at_once reset {2e-6 20.75e-6 21.25e-6} states $reset_states]
    logic::check_reset_response $run 19.75e-6 22.75e-6
} -result {}

test reset-at-clock {a reset that waits for the next clock edge misses} -body {
    set states [lreplace $reset_states 8 8 21.5e-6]
    set run [load reset_at_clock reset {2e-6 20.75e-6 21.75e-6} states $states]
    logic::check_reset_response $run 19.75e-6 22.75e-6
} -result {KICKED 20 ns after RST_N fell at 20.7505 us}

test reset-delay {outputs 0.4 ns after RST_N read 0.4 ns, and none within 10 ns read 0} -body {
    set at_once [load reset_delay reset {2e-6 20.75e-6 21.25e-6} states $reset_states]
    set at_clock [load reset_delay_clock reset {2e-6 20.75e-6 21.75e-6} states [lreplace $reset_states 8 8 21.5e-6]]
    list [format %.3f [expr {[logic::reset_delay $at_once 19.75e-6 22.75e-6] * 1e9}]] \
        [logic::reset_delay $at_clock 19.75e-6 22.75e-6]
} -result {0.400 0.0}

test reset-none {a window in which RST_N does not fall fails} -body {
    logic::check_reset_response $correct 10e-6 20e-6
} -result {RST_N does not fall in the window}

# oscillation
test oscillation-known {500 kHz from 12 us reads 500 kHz from its first rise} -body {
    lassign [logic::oscillation $correct 2.25e-6 29.75e-6] start frequency
    list [near $start 12.0009e-6 1e-10] [near $frequency 500e3 0.5]
} -result {1 1}

test frequency-ratio {500 kHz passes against a 480 kHz cutoff and misses against 250 and 1000 kHz} -body {
    list [logic::check_frequency $correct 480e3 2.25e-6 29.75e-6] \
        [logic::check_frequency $correct 250e3 2.25e-6 29.75e-6] \
        [logic::check_frequency $correct 1000e3 2.25e-6 29.75e-6]
} -result {{} {frequency 500 kHz is 2.000 of the cutoff} {frequency 500 kHz is 0.500 of the cutoff}}

test startup-limit {steady 49 us after the request passes and 51 us misses} -body {
    list [logic::check_startup $correct -37e-6 2.25e-6 29.75e-6] \
        [logic::check_startup $correct -39e-6 2.25e-6 29.75e-6]
} -result {{} {steady 51 us after the request, over 50 us}}

test startup-none {a quiet OSC_OUT fails the start-up} -body {
    set run [load no_oscillation oscillator {500e3 50e-6 60e-6}]
    logic::check_startup $run 4e-6 2.25e-6 29.75e-6
} -result {no steady oscillation on OSC_OUT: 0 rising edges on OSC_OUT, need 6}

test startup-late-steady {a pause in the oscillation moves its start to after the pause} -body {
    set path [logic_runs::entry_exit [file join $work paused] oscillator {500e3 20e-6 36e-6}]
    set table [measure::read_table $path]
    set early [logic_runs::square 500e3 12e-6 15e-6]
    set times [dict get $table time]
    dict set table v(osc_out) [lmap t $times level [dict get $table v(osc_out)] {
        expr {$t < 16e-6 ? [logic_runs::level_at $early $t] : $level}
    }]
    lassign [logic::oscillation [logic::run $table 1.8] 2.25e-6 35.25e-6] start
    near $start 20.0009e-6 1e-10
} -result 1

# settling and quiet
test settled-correct {outputs at VCM after NORMAL returns pass} -body {
    list [logic::check_settled $correct 29.75e-6 40e-6] [logic::check_quiet $correct 29.75e-6 40e-6]
} -result {{} {}}

test settled-worst-second {offsets of 15 and -25 mV read 25 mV} -body {
    logic::check_settled [load offset_15_25 offsets {0.015 -0.025}] 29.75e-6 40e-6
} -result {outputs 25 mV from VCM after 38.5009 us}

test settled-worst-first {offsets of -25 and 15 mV read 25 mV} -body {
    logic::check_settled [load offset_25_15 offsets {-0.025 0.015}] 29.75e-6 40e-6
} -result {outputs 25 mV from VCM after 38.5009 us}

test settled-inside {offsets of 15 and -15 mV pass} -body {
    logic::check_settled [load offset_15_15 offsets {0.015 -0.015}] 29.75e-6 40e-6
} -result {}

test settled-short-window {a window that ends before the settling time fails} -body {
    logic::check_settled $correct 29.75e-6 36e-6
} -result {the window ends 2.5 us before the outputs are judged}

# Outputs that decay from the given offsets with a time constant of 1 us
# from 33.5 us, when NORM rises. The settling time is read at the first
# sample inside the band, up to one 20 ns step late.
proc decaying {name offset_p offset_n} {
    global work
    set table [measure::read_table [logic_runs::entry_exit [file join $work $name]]]
    set times [dict get $table time]
    foreach vector {v(outp) v(outn)} offset [list $offset_p $offset_n] {
        dict set table $vector [lmap t $times level [dict get $table $vector] {
            expr {$t >= 33.5e-6 ? 1.08 + $offset * exp(-($t - 33.5e-6) / 1e-6) : $level}
        }]
    }
    logic::run $table 1.8
}

test settling-known {a decay from 100 mV settles within 20 mV ln 5 us after NORMAL} -body {
    near [logic::settling [decaying settling_100 0.1 0.1] 29.75e-6 40e-6] [expr {log(5) * 1e-6 - 0.9e-9}] 25e-9
} -result 1

test settling-worst-second {decays from 100 and -200 mV settle with the larger, ln 10 us} -body {
    near [logic::settling [decaying settling_100_200 0.1 -0.2] 29.75e-6 40e-6] [expr {log(10) * 1e-6 - 0.9e-9}] 25e-9
} -result 1

test settling-worst-first {decays from -200 and 100 mV settle with the larger, ln 10 us} -body {
    near [logic::settling [decaying settling_200_100 -0.2 0.1] 29.75e-6 40e-6] [expr {log(10) * 1e-6 - 0.9e-9}] 25e-9
} -result 1

test quiet-late-pulse {OSC_OUT running after COMP_EN falls misses} -body {
    logic::check_quiet [load oscillator_on oscillator {500e3 12e-6 36e-6}] 29.75e-6 40e-6
} -result {OSC_OUT reaches 1.8 V after 32.6009 us}

# inputs
test input-missing-vector {a run without OSC_OUT is an error} -body {
    set table [measure::read_table [logic_runs::entry_exit [file join $work missing]]]
    logic::run [dict remove $table v(osc_out)] 1.8
} -returnCodes error -match glob -result {no vector 'v(osc_out)'*}

test input-garbled {a garbled number is an error} -body {
    set path [logic_runs::entry_exit [file join $work garbled]]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub {\n(\S+) } $text "\n\\1x "]
    close $handle
    measure::read_table $path
} -returnCodes error -match glob -result {*is not a number}

test input-no-clock {a run without clock edges is an error} -body {
    set table [measure::read_table [logic_runs::entry_exit [file join $work stopped]]]
    dict set table v(clk) [lmap level [dict get $table v(clk)] {expr {0.0}}]
    logic::run $table 1.8
} -returnCodes error -result {0 rising clock edges, need at least two}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
