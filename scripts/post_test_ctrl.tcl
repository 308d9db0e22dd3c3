source [file join [file dirname [info script]] measure.tcl]

set outputs {comp_en test_bias norm rev kick}

# outputs in NORMAL ARMED REVERSED KICKED RELEASED
set expected {
    comp_en   {0 1 1 1 0}
    test_bias {0 1 1 1 1}
    norm      {1 0 0 0 0}
    rev       {0 0 1 1 0}
    kick      {0 0 0 1 0}
}

# next state from each of these while synchronised TEST is high, and while low
set next_high {1 2 3 3 1}
set next_low {0 4 4 4 0}

proc main {} {
    global env outputs expected next_high next_low

    if {![info exists env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD '$vdd' is not a supply voltage"
    }
    set half [expr {$vdd / 2.0}]
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]

    set path [measure::run_file test_ctrl.txt]
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set clock [measure::column $table v(clock)]
    set reset [measure::column $table v(reset_n)]
    set test [measure::column $table v(test)]
    foreach output $outputs {
        set levels($output) [measure::column $table v($output)]
    }

    set edges [measure::crossings $times $clock $half rising]
    if {[llength $edges] < 2} {
        error "[llength $edges] rising clock edges in $path, need at least two"
    }
    set errors 0

    # missing clock edges
    # An edge is missing where the clock waits more than one and a half
    # periods, because the reference model would fall out of step with the
    # logic there without any output looking wrong.
    set intervals {}
    foreach previous [lrange $edges 0 end-1] edge [lrange $edges 1 end] {
        lappend intervals [expr {$edge - $previous}]
    }
    set period [measure::median $intervals]
    foreach previous [lrange $edges 0 end-1] interval $intervals {
        if {$interval > 1.5 * $period} {
            puts "sequence error: no clock edge for [format %.4g [expr {$interval * 1e9}]] ns after [format %.6g $previous] s"
            incr errors
        }
    }
    if {[lindex $times end] - [lindex $edges end] > 1.5 * $period} {
        puts "sequence error: the clock stops at [format %.6g [lindex $edges end]] s, before the end of the run"
        incr errors
    }

    # reference model
    # The model takes TEST and RST_N at each clock edge and checks every
    # output half way to the next edge, where it must lie within a tenth of
    # the supply of its expected level.
    set state 0
    set meta 0
    set sync 0
    set previous ""
    foreach edge $edges {
        if {$previous ne ""} {
            set sample [expr {($previous + $edge) / 2.0}]
            if {[measure::level_at $times $reset $sample] < $half} {
                set state 0
                set meta 0
                set sync 0
            }
            foreach output $outputs {
                set bit [lindex [dict get $expected $output] $state]
                set level [measure::level_at $times $levels($output) $sample]
                if {$bit ? $level < $high : $level > $low} {
                    puts "sequence error at [format %.6g $sample] s: $output is [format %.4g $level] V, expected $bit"
                    incr errors
                }
            }
        }
        set previous $edge

        # next state at this edge
        if {[measure::level_at $times $reset $edge] < $half} {
            set state 0
            set meta 0
            set sync 0
            continue
        }
        set state [lindex [expr {$sync ? $next_high : $next_low}] $state]
        set sync $meta
        set meta [expr {[measure::level_at $times $test $edge] > $half}]
    }

    # longest overlap of NORM and REV
    set longest 0.0
    set rev_intervals [measure::intervals_above $times $levels(rev) $half]
    foreach norm_interval [measure::intervals_above $times $levels(norm) $half] {
        lassign $norm_interval norm_start norm_end
        foreach rev_interval $rev_intervals {
            lassign $rev_interval rev_start rev_end
            set overlap [expr {min($norm_end, $rev_end) - max($norm_start, $rev_start)}]
            set longest [expr {max($longest, $overlap)}]
        }
    }

    puts "sequence_errors = $errors"
    measure::figure overlap_ns [expr {$longest * 1e9}]
}

if {[catch main message]} {
    puts stderr "post_test_ctrl: $message"
    exit 1
}
