source [file join [file dirname [info script]] measure.tcl]

namespace eval model_fit {
    variable degree 9
    variable full_scale 0.3
}

# Least-squares polynomial of the given degree through the points, by
# Householder QR. The voltages are scaled by span first, because the
# monomials of a 9th-order fit in volts differ by nine decades.
# Returns the coefficients c0 to c(degree) in the unscaled units.
proc model_fit::least_squares {xs ys degree span} {
    set rows [llength $xs]
    set columns [expr {$degree + 1}]
    if {$rows != [llength $ys]} {
        error "[llength $xs] voltages for [llength $ys] currents"
    }
    if {$rows < 2 * $columns} {
        error "$rows points are too few for a polynomial of degree $degree"
    }

    # scaled Vandermonde matrix, column by column
    set matrix {}
    for {set k 0} {$k < $columns} {incr k} {
        lappend matrix [lmap x $xs {expr {pow($x / $span, $k)}}]
    }
    # The currents ride along as a last column, so that each reflection
    # reaches them too.
    lappend matrix $ys

    # triangularise
    for {set k 0} {$k < $columns} {incr k} {
        set column [lindex $matrix $k]
        set norm 0.0
        for {set i $k} {$i < $rows} {incr i} {
            set norm [expr {$norm + [lindex $column $i] ** 2}]
        }
        set norm [expr {sqrt($norm)}]
        if {$norm == 0.0} {
            error "the points do not determine a polynomial of degree $degree"
        }
        set alpha [expr {[lindex $column $k] > 0 ? -$norm : $norm}]
        set reflector [lrepeat $rows 0.0]
        for {set i $k} {$i < $rows} {incr i} {
            lset reflector $i [lindex $column $i]
        }
        lset reflector $k [expr {[lindex $reflector $k] - $alpha}]
        set length 0.0
        for {set i $k} {$i < $rows} {incr i} {
            set length [expr {$length + [lindex $reflector $i] ** 2}]
        }
        for {set j $k} {$j <= $columns} {incr j} {
            set target [lindex $matrix $j]
            set dot 0.0
            for {set i $k} {$i < $rows} {incr i} {
                set dot [expr {$dot + [lindex $reflector $i] * [lindex $target $i]}]
            }
            set factor [expr {2.0 * $dot / $length}]
            for {set i $k} {$i < $rows} {incr i} {
                lset target $i [expr {[lindex $target $i] - $factor * [lindex $reflector $i]}]
            }
            lset matrix $j $target
        }
    }
    set rhs [lindex $matrix $columns]

    # back substitution
    set scaled [lrepeat $columns 0.0]
    for {set k [expr {$columns - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $rhs $k]
        for {set j [expr {$k + 1}]} {$j < $columns} {incr j} {
            set sum [expr {$sum - [lindex $matrix $j $k] * [lindex $scaled $j]}]
        }
        set pivot [lindex $matrix $k $k]
        if {abs($pivot) < 1e-12 * abs([lindex $matrix 0 0])} {
            error "the points do not determine a polynomial of degree $degree"
        }
        lset scaled $k [expr {$sum / $pivot}]
    }
    set coefficients {}
    for {set k 0} {$k < $columns} {incr k} {
        lappend coefficients [expr {[lindex $scaled $k] / pow($span, $k)}]
    }
    return $coefficients
}

proc model_fit::evaluate {coefficients x} {
    set sum 0.0
    foreach c [lreverse $coefficients] {
        set sum [expr {$sum * $x + $c}]
    }
    return $sum
}

# The sweep as voltage and current lists, checked to rise through the
# fitted range and past it at both ends.
proc model_fit::sweep {table voltage_name current_name span} {
    set voltages [measure::column $table $voltage_name]
    set currents [measure::column $table $current_name]
    set count [llength $voltages]
    if {$count < 2 * ($model_fit::degree + 1)} {
        error "the sweep has $count points"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $voltages $i] <= [lindex $voltages [expr {$i - 1}]]} {
            error "the input voltage does not rise through the sweep at point [expr {$i + 1}]"
        }
    }
    set tolerance 1e-9
    if {[lindex $voltages 0] > -$span + $tolerance || [lindex $voltages end] < $span - $tolerance} {
        error "the sweep from [lindex $voltages 0] to [lindex $voltages end] V does not cover +/-$span V"
    }
    set fitted_voltages {}
    set fitted_currents {}
    foreach v $voltages i $currents {
        if {abs($v) <= $span + $tolerance} {
            lappend fitted_voltages $v
            lappend fitted_currents $i
        }
    }
    return [list $fitted_voltages $fitted_currents]
}

# Fits one sweep. Returns a dict of the coefficients, the full-scale
# current (the current at +300 mV), the largest residual in percent of
# it, and the small-signal Gm at zero input.
proc model_fit::fit {voltages currents span} {
    variable degree
    variable full_scale
    set coefficients [model_fit::least_squares $voltages $currents $degree $span]
    set scale [measure::interpolate $voltages $currents $full_scale]
    if {$scale <= 0} {
        error "the current at +$full_scale V is $scale A, so the sweep has the wrong sign or no gain"
    }
    set worst 0.0
    foreach v $voltages i $currents {
        set worst [expr {max($worst, abs([model_fit::evaluate $coefficients $v] - $i))}]
    }
    return [dict create coefficients $coefficients full_scale $scale \
        residual_pct [expr {100.0 * $worst / $scale}] gm [lindex $coefficients 1]]
}

# Harmonic distortion of the fitted current for a sine of the given peak
# at the input, through the same measurement as the filter's THD.
proc model_fit::curve_thd {coefficients peak {samples 2000}} {
    set period 1.0
    set times {}
    set currents {}
    for {set n 0} {$n <= $samples} {incr n} {
        set t [expr {$period * $n / $samples}]
        lappend times $t
        lappend currents [model_fit::evaluate $coefficients [expr {$peak * sin(2 * acos(-1) * $t / $period)}]]
    }
    return [lindex [measure::thd $times $currents [expr {1.0 / $period}] 0.0 $period] 0]
}

# largest of the named values, as a list of name and value
proc model_fit::worst {values} {
    set worst ""
    foreach {name value} $values {
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    if {$worst eq ""} {
        error "no values to compare"
    }
    return $worst
}

# parameter assignments of the Verilog-A model, c0 to c9 or t0 to t9
proc model_fit::parameters {prefix coefficients} {
    set words {}
    set k 0
    foreach c $coefficients {
        lappend words [format "%s%d=%.10e" $prefix $k $c]
        incr k
    }
    return [join $words " "]
}

# values that a deck echoes as "op NAME = VALUE", as a dict
proc model_fit::echoed {output names} {
    set values {}
    foreach name $names {
        if {![regexp -line "^op $name = (\\S+)$" $output -> value]} {
            error "the simulation gives no value of $name"
        }
        if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
            error "the simulation gives '$value' for $name"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

# Output conductance against the input, as gout + gout2 v^2 + gout4 v^4,
# from the differential output currents with the outputs held step/2 above
# and below their common mode. The current out of OUTP falls as OUTP rises,
# so the conductance is the negative slope.
proc model_fit::conductance {voltages high low step span} {
    if {[llength $high] != [llength $voltages] || [llength $low] != [llength $voltages]} {
        error "the output steps have [llength $high] and [llength $low] points for [llength $voltages] voltages"
    }
    set squares {}
    set conductances {}
    foreach v $voltages above $high below $low {
        lappend squares [expr {$v * $v}]
        lappend conductances [expr {-($above - $below) / $step}]
    }
    return [model_fit::least_squares $squares $conductances 2 [expr {$span * $span}]]
}

# least-squares factor by which a sweep's currents exceed the fitted curve
proc model_fit::scale {coefficients voltages currents} {
    set dot 0.0
    set norm 0.0
    foreach v $voltages i $currents {
        set f [model_fit::evaluate $coefficients $v]
        set dot [expr {$dot + $i * $f}]
        set norm [expr {$norm + $f * $f}]
    }
    if {$norm == 0.0} {
        error "the fitted curve is zero over the sweep"
    }
    return [expr {$dot / $norm}]
}

# coefficient q of a current a + q v^2, by least squares
proc model_fit::square_law {voltages currents span} {
    set squares [lmap v $voltages {expr {$v * $v}}]
    return [lindex [model_fit::least_squares $squares $currents 1 [expr {$span * $span}]] 1]
}

# Coefficient ke of an even charge ke v^2 behind the differential output
# current, from the imaginary part of the transadmittance in AC tables taken
# at DC input offsets, given as offset and table pairs. The part odd in the
# offset is 2 omega ke v, and over offsets in pairs of opposite sign the
# least-squares slope through zero holds that part alone.
proc model_fit::even_charge {tables name frequency} {
    if {$frequency <= 0} {
        error "frequency $frequency is not positive"
    }
    set offsets {}
    set parts {}
    foreach {offset table} $tables {
        set row [lsearch -exact -real [lmap f [measure::column $table frequency] {
            expr {abs($f / $frequency - 1) < 1e-6 ? 1.0 : 0.0}
        }] 1.0]
        if {$row < 0} {
            error "the AC table at $offset V has no point at $frequency Hz"
        }
        lappend offsets $offset
        lappend parts [lindex [measure::column $table $name] $row]
    }
    foreach offset $offsets {
        if {[lsearch -exact -real $offsets [expr {-$offset}]] < 0} {
            error "the offset $offset V has no partner at [expr {-$offset}] V"
        }
    }
    set slope 0.0
    set norm 0.0
    foreach v $offsets part $parts {
        set slope [expr {$slope + $v * $part}]
        set norm [expr {$norm + $v * $v}]
    }
    if {$norm == 0.0} {
        error "no AC table away from zero offset"
    }
    return [expr {$slope / $norm / (4 * acos(-1) * $frequency)}]
}
