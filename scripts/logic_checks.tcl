source [file join [file dirname [info script]] measure.tcl]

namespace eval logic {
    variable outputs {comp_en test_bias norm rev kick}

    # output words {COMP_EN TEST_BIAS NORM REV KICK}
    variable words {
        NORMAL   {0 0 1 0 0}
        ARMED    {1 1 0 0 0}
        REVERSED {1 1 0 1 0}
        KICKED   {1 1 0 1 1}
        RELEASED {0 1 0 0 0}
    }

    # next state while the synchronised TEST is high, and while it is low
    variable next_high {NORMAL ARMED ARMED REVERSED REVERSED KICKED KICKED KICKED RELEASED ARMED}
    variable next_low {NORMAL NORMAL ARMED RELEASED REVERSED RELEASED KICKED RELEASED RELEASED NORMAL}

    # An output changes within this time of the clock edge or reset fall that
    # caused it.
    variable response 10e-9

    # limits of the checks
    variable reset_response 20e-9
    variable startup_limit 50e-6
    variable ratio_low 0.9
    variable ratio_high 1.1
    variable settle_time 5e-6
    variable settle_band 0.02
    variable quiet_after 100e-9
    variable steady_periods 5
}

# whether any interval overlaps the open span from t0 to t1, or holds t0 when
# the two are equal
proc logic::touches {intervals t0 t1} {
    foreach interval $intervals {
        lassign $interval start end
        if {$t0 == $t1 ? ($start <= $t0 && $end >= $t0) : ($start < $t1 && $end > $t0)} {
            return 1
        }
    }
    return 0
}

# The state that the five outputs show at time t. An output between a tenth
# and nine tenths of the supply reads as unknown, and a word that is no
# state's reads as illegal.
proc logic::state_at {run t} {
    variable outputs
    variable words
    set vdd [dict get $run vdd]
    set bits {}
    foreach output $outputs {
        set level [measure::level_at [dict get $run time] [dict get $run $output] $t]
        if {$level < 0.1 * $vdd} {
            lappend bits 0
        } elseif {$level > 0.9 * $vdd} {
            lappend bits 1
        } else {
            return unknown
        }
    }
    foreach {name word} $words {
        if {$word eq $bits} {
            return $name
        }
    }
    return "illegal [join $bits {}]"
}

# Builds a run from a table of wrdata with the supply: times, the clock's
# rising edges, the reset's low intervals and each output's waveform.
proc logic::run {table vdd} {
    variable outputs
    set half [expr {$vdd / 2.0}]
    set run [dict create vdd $vdd time [measure::column $table time]]
    foreach {name vector} {clock v(clk) reset v(rst_n) test v(test) outp v(outp) outn v(outn)
            vcm v(vcm) osc v(osc_out)} {
        dict set run $name [measure::column $table $vector]
    }
    foreach output $outputs {
        dict set run $output [measure::column $table v(xdut.$output)]
    }
    set times [dict get $run time]
    set edges [measure::crossings $times [dict get $run clock] $half rising]
    if {[llength $edges] < 2} {
        error "[llength $edges] rising clock edges, need at least two"
    }
    dict set run edges $edges
    dict set run resets [measure::intervals_below $times [dict get $run reset] $half]
    return $run
}

# Expected state half way between each pair of clock edges, from TEST at each
# edge and the reset's low intervals, as time and state pairs. The state is
# empty until the first reset.
proc logic::expected {run} {
    variable next_high
    variable next_low
    set times [dict get $run time]
    set test [dict get $run test]
    set resets [dict get $run resets]
    set half [expr {[dict get $run vdd] / 2.0}]
    set edges [dict get $run edges]
    set state ""
    set meta 0
    set sync 0
    set expected {}
    foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        set sample [expr {($edge + $next) / 2.0}]
        if {[logic::touches $resets $edge $edge]} {
            lassign {NORMAL 0 0} state meta sync
        } elseif {$state ne ""} {
            set state [dict get [expr {$sync ? $next_high : $next_low}] $state]
            set sync $meta
            set meta [expr {[measure::level_at $times $test $edge] > $half}]
        }
        if {[logic::touches $resets $edge $sample]} {
            lassign {NORMAL 0 0} state meta sync
        }
        lappend expected $sample $state
        if {[logic::touches $resets $sample $next]} {
            lassign {NORMAL 0 0} state meta sync
        }
    }
    return $expected
}

# states read at the samples of the expected list within the window
proc logic::observed {run expected from to} {
    set observed {}
    foreach {sample state} $expected {
        if {$sample >= $from && $sample < $to} {
            lappend observed $sample [logic::state_at $run $sample]
        }
    }
    return $observed
}

# Each check returns an empty string when it passes and the reason when it
# fails. A check that cannot decide fails.

# the state at every sample against the reference
proc logic::check_sequence {run expected from to} {
    set misses {}
    set count 0
    foreach {sample state} $expected {
        if {$sample < $from || $sample >= $to || $state eq ""} {
            continue
        }
        incr count
        set seen [logic::state_at $run $sample]
        if {$seen ne $state} {
            lappend misses "[format %.4g [expr {$sample * 1e6}]] us $seen, expected $state"
        }
    }
    if {$count == 0} {
        return "no sample in the window"
    }
    if {[llength $misses] == 0} {
        return ""
    }
    return "[llength $misses] of $count samples off the reference, first at [lindex $misses 0]"
}

# distinct states in the order that the samples within the window show them
proc logic::order {run expected from to} {
    set seen {}
    foreach {sample state} [logic::observed $run $expected $from $to] {
        if {[lindex $seen end] ne $state} {
            lappend seen $state
        }
    }
    return $seen
}

# the order of distinct states at the samples
proc logic::check_order {run expected from to order} {
    set seen [logic::order $run $expected $from $to]
    if {[llength $seen] == 0} {
        return "no sample in the window"
    }
    if {$seen ne $order} {
        return "states [join $seen { to }], expected [join $order { to }]"
    }
    return ""
}

# NORM and REV never above half the supply together
proc logic::check_overlap {run from to} {
    set half [expr {[dict get $run vdd] / 2.0}]
    set times [dict get $run time]
    set longest 0.0
    set rev_intervals [measure::intervals_above $times [dict get $run rev] $half]
    foreach norm_interval [measure::intervals_above $times [dict get $run norm] $half] {
        lassign $norm_interval norm_start norm_end
        foreach rev_interval $rev_intervals {
            lassign $rev_interval rev_start rev_end
            set start [expr {max($norm_start, $rev_start, $from)}]
            set end [expr {min($norm_end, $rev_end, $to)}]
            set longest [expr {max($longest, $end - $start)}]
        }
    }
    if {$longest > 0} {
        return "NORM and REV high together for [format %.3g [expr {$longest * 1e9}]] ns"
    }
    return ""
}

# every output edge follows a rising clock edge or a reset fall
proc logic::check_causes {run from to} {
    variable outputs
    variable response
    set half [expr {[dict get $run vdd] / 2.0}]
    set times [dict get $run time]
    set causes [dict get $run edges]
    foreach interval [dict get $run resets] {
        lappend causes [lindex $interval 0]
    }
    set causes [lsort -real $causes]
    set stray {}
    foreach output $outputs {
        foreach direction {rising falling} {
            foreach t [measure::crossings $times [dict get $run $output] $half $direction] {
                if {$t < $from || $t >= $to} {
                    continue
                }
                set i [lsearch -sorted -real -bisect $causes $t]
                if {$i < 0 || $t - [lindex $causes $i] > $response} {
                    lappend stray "$output $direction at [format %.6g [expr {$t * 1e6}]] us"
                }
            }
        }
    }
    if {[llength $stray] > 0} {
        return "[llength $stray] output edges with no clock edge or reset fall before them, first [lindex $stray 0]"
    }
    return ""
}

# NORMAL shortly after every fall of RST_N, with no clock needed
proc logic::check_reset_response {run from to} {
    variable reset_response
    set falls {}
    foreach interval [dict get $run resets] {
        set t [lindex $interval 0]
        if {$t >= $from && $t < $to && $t > [lindex [dict get $run time] 0]} {
            lappend falls $t
        }
    }
    if {[llength $falls] == 0} {
        return "RST_N does not fall in the window"
    }
    foreach t $falls {
        set state [logic::state_at $run [expr {$t + $reset_response}]]
        if {$state ne "NORMAL"} {
            return "$state [format %.3g [expr {$reset_response * 1e9}]] ns after RST_N fell at [format %.6g [expr {$t * 1e6}]] us"
        }
    }
    return ""
}

# Start of the steady oscillation on OSC_OUT within the window and its
# frequency from there to the end of the window, as a pair. The period to
# hold is the median of the later half of the periods.
proc logic::oscillation {run from to} {
    variable steady_periods
    set vdd [dict get $run vdd]
    lassign [measure::window [dict get $run time] [dict get $run osc] $from $to] times values
    set rises [measure::crossings $times $values [expr {0.9 * $vdd}] rising]
    if {[llength $rises] < $steady_periods + 1} {
        error "[llength $rises] rising edges on OSC_OUT, need [expr {$steady_periods + 1}]"
    }
    set periods {}
    foreach previous [lrange $rises 0 end-1] rise [lrange $rises 1 end] {
        lappend periods [expr {$rise - $previous}]
    }
    set period [measure::median [lrange $periods [expr {[llength $periods] / 2}] end]]
    set start [measure::rail_from $times $values [expr {0.1 * $vdd}] [expr {0.9 * $vdd}] $period $to]
    set frequency [measure::frequency $times $values [expr {$vdd / 2.0}] $start $to $steady_periods]
    return [list $start $frequency]
}

# steady oscillation within the start-up limit of its request
proc logic::check_startup {run requested from to} {
    variable startup_limit
    if {[catch {logic::oscillation $run $from $to} result]} {
        return "no steady oscillation on OSC_OUT: $result"
    }
    set startup [expr {[lindex $result 0] - $requested}]
    if {$startup > $startup_limit} {
        return "steady [format %.3g [expr {$startup * 1e6}]] us after the request, over [format %.3g [expr {$startup_limit * 1e6}]] us"
    }
    return ""
}

# frequency within the window around the cutoff
proc logic::check_frequency {run cutoff from to} {
    variable ratio_low
    variable ratio_high
    if {[catch {logic::oscillation $run $from $to} result]} {
        return "no steady oscillation on OSC_OUT: $result"
    }
    set ratio [expr {[lindex $result 1] / $cutoff}]
    if {$ratio < $ratio_low || $ratio > $ratio_high} {
        return "frequency [format %.4g [expr {[lindex $result 1] / 1e3}]] kHz is [format %.3f $ratio] of the cutoff"
    }
    return ""
}

# Outputs within the band of VCM from the settling time after NORM last rose
# in the window, or from the start of the window if it did not rise.
proc logic::check_settled {run from to} {
    variable settle_time
    variable settle_band
    set half [expr {[dict get $run vdd] / 2.0}]
    set times [dict get $run time]
    set start $from
    foreach t [measure::crossings $times [dict get $run norm] $half rising] {
        if {$t >= $from && $t < $to} {
            set start [expr {$t + $settle_time}]
        }
    }
    if {$start >= $to} {
        return "the window ends [format %.3g [expr {($start - $to) * 1e6}]] us before the outputs are judged"
    }
    set worst 0.0
    foreach side {outp outn} {
        lassign [measure::window $times [dict get $run $side] $start $to] window_times levels
        lassign [measure::window $times [dict get $run vcm] $start $to] - references
        foreach level $levels reference $references {
            set worst [expr {max($worst, abs($level - $reference))}]
        }
    }
    if {$worst > $settle_band} {
        return "outputs [format %.3g [expr {$worst * 1e3}]] mV from VCM after [format %.6g [expr {$start * 1e6}]] us"
    }
    return ""
}

# time from the last rise of NORM in the window to the outputs staying within
# the band of VCM up to the end of the window
proc logic::settling {run from to} {
    variable settle_band
    set half [expr {[dict get $run vdd] / 2.0}]
    set times [dict get $run time]
    set start ""
    foreach t [measure::crossings $times [dict get $run norm] $half rising] {
        if {$t >= $from && $t < $to} {
            set start $t
        }
    }
    if {$start eq ""} {
        error "NORM does not rise in the window"
    }
    lassign [measure::window $times [dict get $run outp] $start $to] window outp
    lassign [measure::window $times [dict get $run outn] $start $to] - outn
    lassign [measure::window $times [dict get $run vcm] $start $to] - vcm
    set deviations [lmap p $outp n $outn reference $vcm {
        expr {max(abs($p - $reference), abs($n - $reference))}
    }]
    expr {[measure::settle $window $deviations 0.0 $settle_band] - $start}
}

# latest time after each fall of RST_N in the window at which an output
# crosses half the supply, within the clock edge response
proc logic::reset_delay {run from to} {
    variable outputs
    variable response
    set half [expr {[dict get $run vdd] / 2.0}]
    set times [dict get $run time]
    set delay 0.0
    foreach interval [dict get $run resets] {
        set fall [lindex $interval 0]
        if {$fall < $from || $fall >= $to || $fall <= [lindex $times 0]} {
            continue
        }
        foreach output $outputs {
            foreach direction {rising falling} {
                foreach t [measure::crossings $times [dict get $run $output] $half $direction] {
                    if {$t > $fall && $t - $fall <= $response} {
                        set delay [expr {max($delay, $t - $fall)}]
                    }
                }
            }
        }
    }
    return $delay
}

# OSC_OUT low from shortly after COMP_EN last fell in the window, or from the
# start of the window if it did not fall
proc logic::check_quiet {run from to} {
    variable quiet_after
    set vdd [dict get $run vdd]
    set times [dict get $run time]
    set start $from
    foreach t [measure::crossings $times [dict get $run comp_en] [expr {$vdd / 2.0}] falling] {
        if {$t >= $from && $t < $to} {
            set start [expr {$t + $quiet_after}]
        }
    }
    if {$start >= $to} {
        return "the window ends before OSC_OUT is judged"
    }
    lassign [measure::window $times [dict get $run osc] $start $to] - levels
    set highest [tcl::mathfunc::max {*}$levels]
    if {$highest > 0.1 * $vdd} {
        return "OSC_OUT reaches [format %.3g $highest] V after [format %.6g [expr {$start * 1e6}]] us"
    }
    return ""
}
