namespace eval measure {}

# Reads a table that ngspice writes with wr_singlescale and wr_vecnames set.
# Returns a dict from vector name to its list of values.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "$path holds fewer than two rows of data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "$path has no header of vector names"
    }
    foreach name $names {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path line $row has [llength $values] values for [llength $names] names"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend table $name [expr {double($value)}]
        }
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no vector '$name' in the data (has [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# value of y at x, linear between the samples
proc measure::interpolate {xs ys x} {
    set count [llength $xs]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside the data, [lindex $xs 0] to [lindex $xs end]"
    }
    for {set i 1} {$i < $count} {incr i} {
        set x1 [lindex $xs $i]
        if {$x1 >= $x} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# value of a waveform at time t, interpolated between its two samples there
proc measure::level_at {times values t} {
    set i [lsearch -sorted -real -bisect $times $t]
    set i [expr {max(0, min($i, [llength $times] - 2))}]
    set j [expr {$i + 1}]
    measure::interpolate [lrange $times $i $j] [lrange $values $i $j] $t
}

# intervals in which a waveform lies below level, as start and end pairs
proc measure::intervals_below {times values level} {
    set events {}
    foreach t [measure::crossings $times $values $level falling] {
        lappend events [list $t 1]
    }
    foreach t [measure::crossings $times $values $level rising] {
        lappend events [list $t 0]
    }
    set below [expr {[lindex $values 0] < $level}]
    set start [lindex $times 0]
    set intervals {}
    foreach event [lsort -real -index 0 $events] {
        lassign $event t falling
        if {$falling && !$below} {
            set start $t
            set below 1
        } elseif {!$falling && $below} {
            lappend intervals [list $start $t]
            set below 0
        }
    }
    if {$below} {
        lappend intervals [list $start [lindex $times end]]
    }
    return $intervals
}

# intervals in which a waveform lies above level
proc measure::intervals_above {times values level} {
    measure::intervals_below $times [lmap value $values {expr {-$value}}] [expr {-$level}]
}

proc measure::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "median of no values"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}
}

# samples of y within the window from t0 to t1, with both ends interpolated
proc measure::window {ts ys t0 t1} {
    if {$t0 < [lindex $ts 0] || $t1 > [lindex $ts end] || $t1 <= $t0} {
        error "window $t0 to $t1 lies outside the data, [lindex $ts 0] to [lindex $ts end]"
    }
    set times [list $t0]
    set values [list [measure::interpolate $ts $ys $t0]]
    foreach t $ts y $ys {
        if {$t > $t0 && $t < $t1} {
            lappend times $t
            lappend values $y
        }
    }
    lappend times $t1
    lappend values [measure::interpolate $ts $ys $t1]
    return [list $times $values]
}

# Amplitude and phase of the component of y at frequency f over the window
# from t0 to t1, by trapezoidal integration, so the time steps may vary.
# The window must hold a whole number of periods.
proc measure::tone {ts ys f t0 t1} {
    set periods [expr {($t1 - $t0) * $f}]
    if {abs($periods - round($periods)) > 1e-6 || round($periods) < 1} {
        error "window of [expr {$t1 - $t0}] s holds $periods periods of $f Hz"
    }
    lassign [measure::window $ts $ys $t0 $t1] times values
    set w [expr {2 * acos(-1) * $f}]
    set in_phase 0.0
    set quadrature 0.0
    set tp [lindex $times 0]
    set yp [lindex $values 0]
    foreach t [lrange $times 1 end] y [lrange $values 1 end] {
        set dt [expr {$t - $tp}]
        set in_phase [expr {$in_phase + 0.5 * $dt * ($yp * cos($w * $tp) + $y * cos($w * $t))}]
        set quadrature [expr {$quadrature + 0.5 * $dt * ($yp * sin($w * $tp) + $y * sin($w * $t))}]
        set tp $t
        set yp $y
    }
    set a [expr {2 * $in_phase / ($t1 - $t0)}]
    set b [expr {2 * $quadrature / ($t1 - $t0)}]
    return [list [expr {hypot($a, $b)}] [expr {atan2(-$b, $a)}]]
}

# mean of y over the window from t0 to t1
proc measure::average {ts ys t0 t1} {
    lassign [measure::window $ts $ys $t0 $t1] times values
    set sum 0.0
    set tp [lindex $times 0]
    set yp [lindex $values 0]
    foreach t [lrange $times 1 end] y [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($t - $tp) * ($yp + $y)}]
        set tp $t
        set yp $y
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# harmonic distortion of a tone at f, harmonics 2 to last, in dB
proc measure::thd {ts ys f t0 t1 {last 9}} {
    set fundamental [lindex [measure::tone $ts $ys $f $t0 $t1] 0]
    if {$fundamental <= 0} {
        error "no fundamental at $f Hz"
    }
    set power 0.0
    set harmonics {}
    for {set k 2} {$k <= $last} {incr k} {
        set amplitude [lindex [measure::tone $ts $ys [expr {$k * $f}] $t0 $t1] 0]
        lappend harmonics [expr {20 * log10(max($amplitude, 1e-30) / $fundamental)}]
        set power [expr {$power + $amplitude * $amplitude}]
    }
    set total [expr {20 * log10(max(sqrt($power), 1e-30) / $fundamental)}]
    return [list $total $harmonics]
}

# Frequency where the gain first falls 3 dB below its value at the reference
# frequency, searched upwards from there, interpolated in log frequency.
proc measure::cutoff {fs gains reference} {
    set logs {}
    foreach f $fs {
        if {$f <= 0} {
            error "frequency $f is not positive"
        }
        lappend logs [expr {log10($f)}]
    }
    set level [expr {[measure::interpolate $logs $gains [expr {log10($reference)}]] - 3.0}]
    set previous ""
    foreach x $logs g $gains {
        if {$x < log10($reference)} {
            continue
        }
        if {$previous ne "" && $g < $level} {
            lassign $previous x0 g0
            return [expr {pow(10, $x0 + ($x - $x0) * ($level - $g0) / ($g - $g0))}]
        }
        set previous [list $x $g]
    }
    error "the gain never falls 3 dB below its value at $reference Hz"
}

# times where y crosses level, rising or falling
proc measure::crossings {ts ys level direction} {
    if {$direction ni {rising falling}} {
        error "direction must be rising or falling, not $direction"
    }
    set times {}
    set tp ""
    foreach t $ts y $ys {
        if {$tp ne ""} {
            if {$direction eq "rising" && $yp < $level && $y >= $level
                    || $direction eq "falling" && $yp > $level && $y <= $level} {
                lappend times [expr {$tp + ($t - $tp) * ($level - $yp) / ($y - $yp)}]
            }
        }
        set tp $t
        set yp $y
    }
    return $times
}

# mean frequency between the first and last rising crossing in a window
proc measure::frequency {ts ys level t0 t1 {minimum 3}} {
    set edges [lmap t [measure::crossings $ts $ys $level rising] {
        expr {$t >= $t0 && $t <= $t1 ? $t : [continue]}
    }]
    if {[llength $edges] < $minimum + 1} {
        error "[llength $edges] rising edges between $t0 and $t1, need [expr {$minimum + 1}]"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# largest magnitude of y in each whole half cycle between zero crossings,
# as a list of time and magnitude pairs
proc measure::peaks {ts ys} {
    set peaks {}
    set sign 0
    set best ""
    foreach t $ts y $ys {
        set now [expr {$y > 0 ? 1 : ($y < 0 ? -1 : 0)}]
        if {$now == 0} {
            continue
        }
        if {$now != $sign} {
            if {$sign != 0 && $best ne ""} {
                lappend peaks $best
            }
            # the first half cycle is partial, so it starts no peak
            set best [expr {$sign == 0 ? "" : [list $t [expr {abs($y)}]]}]
            set partial [expr {$sign == 0}]
            set sign $now
            continue
        }
        if {!$partial && ($best eq "" || abs($y) > [lindex $best 1])} {
            set best [list $t [expr {abs($y)}]]
        }
    }
    return $peaks
}

# time of the first peak from which every later peak up to stop reaches level
proc measure::steady_from {peaks level stop} {
    set from ""
    foreach peak $peaks {
        lassign $peak t magnitude
        if {$t > $stop} {
            break
        }
        if {$magnitude < $level} {
            set from ""
        } elseif {$from eq ""} {
            set from $t
        }
    }
    if {$from eq ""} {
        error "the peaks never stay at $level or above"
    }
    return $from
}

# Time of the first rising crossing of high from which y swings rail to rail
# up to stop: each following period lies within 10% of period and holds a
# falling crossing of low.
proc measure::rail_from {ts ys low high period stop} {
    set rises [measure::crossings $ts $ys $high rising]
    set falls [measure::crossings $ts $ys $low falling]
    set rises [lmap t $rises {expr {$t <= $stop ? $t : [break]}}]
    set from ""
    set previous ""
    foreach t $rises {
        if {$previous ne ""} {
            set good [expr {abs($t - $previous - $period) <= 0.1 * $period}]
            if {$good} {
                set good 0
                foreach fall $falls {
                    if {$fall > $previous && $fall < $t} {
                        set good 1
                        break
                    }
                }
            }
            if {!$good} {
                set from ""
            } elseif {$from eq ""} {
                set from $previous
            }
        }
        set previous $t
    }
    if {$from eq ""} {
        error "the signal never swings from $low to $high in steady periods"
    }
    return $from
}

# first time from which y stays within tolerance of target to the end
proc measure::settle {ts ys target tolerance} {
    set settled ""
    foreach t $ts y $ys {
        if {abs($y - $target) > $tolerance} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $t
        }
    }
    if {$settled eq ""} {
        error "never settles within $tolerance of $target"
    }
    return $settled
}

# angle wrapped into -180 to 180 degrees
proc measure::wrap {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180} {
        set wrapped [expr {$wrapped - 360}]
    } elseif {$wrapped <= -180} {
        set wrapped [expr {$wrapped + 360}]
    }
    return $wrapped
}

# Phase margin from the return ratio H = returned / injected of a negative
# feedback loop, whose loop gain is -H, so the margin is the phase of H at the
# first fall of |H| through 0 dB.
proc measure::phase_margin {fs magnitudes_db phases_deg} {
    if {[lindex $magnitudes_db 0] <= 0} {
        error "loop gain [lindex $magnitudes_db 0] dB at the lowest frequency is not above unity"
    }
    if {abs([measure::wrap [lindex $phases_deg 0]]) < 90} {
        error "return ratio has phase [lindex $phases_deg 0] at the lowest frequency, so the loop is not negative feedback"
    }
    set previous ""
    set unwrapped {}
    set offset 0.0
    foreach p $phases_deg {
        if {$previous ne ""} {
            while {$p + $offset - $previous > 180} {
                set offset [expr {$offset - 360}]
            }
            while {$p + $offset - $previous < -180} {
                set offset [expr {$offset + 360}]
            }
        }
        set previous [expr {$p + $offset}]
        lappend unwrapped $previous
    }
    set count [llength $fs]
    for {set i 1} {$i < $count} {incr i} {
        set m1 [lindex $magnitudes_db $i]
        if {$m1 <= 0} {
            set m0 [lindex $magnitudes_db [expr {$i - 1}]]
            set p0 [lindex $unwrapped [expr {$i - 1}]]
            set p1 [lindex $unwrapped $i]
            return [measure::wrap [expr {$p0 + ($p1 - $p0) * $m0 / ($m0 - $m1)}]]
        }
    }
    error "the loop gain never falls to unity"
}

# ngspice exits 0 after many failures, so its log is read for them
proc measure::ngspice_failure {text} {
    if {[string trim $text] eq ""} {
        return "an empty log"
    }
    foreach pattern {
        {^\s*Error\M}
        {error:}
        {timestep too small}
        {simulation\(s\) aborted}
        {doAnalyses:}
        {transient op started}
        {no convergence}
        {singular matrix}
    } {
        if {[regexp -line -nocase "^.*$pattern.*\$" $text line]} {
            return "'[string trim $line]'"
        }
    }
    return ""
}

# print a figure for signoff
proc measure::figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# the data file of a run, from the folder signoff gives
proc measure::run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}
