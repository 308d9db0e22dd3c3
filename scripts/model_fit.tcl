source [file join [file dirname [info script]] measure.tcl]

namespace eval model_fit {
    variable degree 9
    variable full_scale 0.3
    variable passes 20
}

# Least-squares polynomial of the given degree through the points, each
# weighted by its weight if weights are given, by Householder QR. The
# voltages are scaled by span first, because the monomials of a 9th-order
# fit in volts differ by nine decades. Returns the coefficients c0 to
# c(degree) in the unscaled units.
proc model_fit::least_squares {xs ys degree span {weights {}}} {
    set rows [llength $xs]
    set columns [expr {$degree + 1}]
    if {$rows != [llength $ys]} {
        error "[llength $xs] voltages for [llength $ys] currents"
    }
    if {$rows < 2 * $columns} {
        error "$rows points are too few for a polynomial of degree $degree"
    }
    if {$weights eq ""} {
        set weights [lrepeat $rows 1.0]
    } elseif {[llength $weights] != $rows} {
        error "[llength $weights] weights for $rows points"
    }

    # scaled Vandermonde matrix, column by column
    set matrix {}
    for {set k 0} {$k < $columns} {incr k} {
        lappend matrix [lmap x $xs w $weights {expr {$w * pow($x / $span, $k)}}]
    }
    # The currents ride along as a last column, so that each reflection
    # reaches them too.
    lappend matrix [lmap y $ys w $weights {expr {$w * $y}}]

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

proc model_fit::slope {coefficients x} {
    set sum 0.0
    set k [expr {[llength $coefficients] - 1}]
    foreach c [lreverse [lrange $coefficients 1 end]] {
        set sum [expr {$sum * $x + $k * $c}]
        incr k -1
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
# The fit starts from least squares and reweights each point by the square
# root of its residual over the largest, after Lawson, which moves it
# towards the smallest largest residual, the figure that the fit is judged
# by. The pass with the smallest largest residual is kept.
proc model_fit::fit {voltages currents span} {
    variable degree
    variable full_scale
    variable passes
    set scale [measure::interpolate $voltages $currents $full_scale]
    if {$scale <= 0} {
        error "the current at +$full_scale V is $scale A, so the sweep has the wrong sign or no gain"
    }
    set weights [lrepeat [llength $voltages] 1.0]
    set best ""
    for {set pass 0} {$pass <= $passes} {incr pass} {
        set coefficients [model_fit::least_squares $voltages $currents $degree $span $weights]
        set residuals [lmap v $voltages i $currents {expr {abs([model_fit::evaluate $coefficients $v] - $i)}}]
        set worst [tcl::mathfunc::max {*}$residuals]
        if {$best eq "" || $worst < [lindex $best 1]} {
            set best [list $coefficients $worst]
        }
        if {$worst == 0.0} {
            break
        }
        set weights [lmap w $weights r $residuals {expr {max(1e-6, $w * sqrt($r / $worst))}}]
    }
    lassign $best coefficients worst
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

# Output conductance against the input and the output swing, from input
# sweeps with the outputs held at pairs of opposite offsets, each pair given
# as its full step and the differential output currents at its high and low
# offset. The conductance is fitted as g(v) + vo^2 h(v), with g and h even
# polynomials of the input to the fourth order, and returned as the
# coefficients of g and then of h.
proc model_fit::output_conductance {voltages pairs span} {
    set rows {}
    set values {}
    set steps {}
    foreach {step high low} $pairs {
        if {[llength $high] != [llength $voltages] || [llength $low] != [llength $voltages]} {
            error "the output steps of $step V have [llength $high] and [llength $low] points for [llength $voltages] voltages"
        }
        if {$step <= 0} {
            error "the output step $step V is not positive"
        }
        lappend steps $step
        set y [expr {(0.5 * $step / $span) ** 2}]
        foreach v $voltages above $high below $low {
            set x [expr {($v / $span) ** 2}]
            lappend rows [list 1.0 $x [expr {$x * $x}] $y [expr {$x * $y}] [expr {$x * $x * $y}]]
            lappend values [expr {-($above - $below) / $step}]
        }
    }
    if {[llength [lsort -unique -real $steps]] < 2} {
        error "[llength [lsort -unique -real $steps]] output step is too few for the conductance against the output swing"
    }
    set scaled [model_fit::weighted_fit $rows $values [lrepeat [llength $rows] 1.0]]
    set coefficients {}
    foreach c $scaled power {0 2 4 2 4 6} {
        lappend coefficients [expr {$c / $span ** $power}]
    }
    return $coefficients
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

# Part of the transadmittance that a lag of the given stages removes, per
# siemens of its share, -(1 - (1 + j f/pole)^-stages), as real and imaginary
# parts.
proc model_fit::lag_shape {frequency pole stages} {
    set ratio [expr {double($frequency) / $pole}]
    set magnitude [expr {pow(1 + $ratio * $ratio, -0.5 * $stages)}]
    set angle [expr {-$stages * atan($ratio)}]
    list [expr {$magnitude * cos($angle) - 1}] [expr {$magnitude * sin($angle)}]
}

# Least-squares Gm and share of a lag with the given pole, through the
# transadmittance ys (real and imaginary pairs) at the frequencies. Returns
# the Gm, the share and the sum of squared residuals.
proc model_fit::lag_at {frequencies ys pole stages} {
    set count 0
    set sum_shape 0.0
    set sum_squares 0.0
    set sum_y 0.0
    set sum_cross 0.0
    set shapes {}
    foreach f $frequencies y $ys {
        lassign [model_fit::lag_shape $f $pole $stages] shape_re shape_im
        lassign $y y_re y_im
        lappend shapes [list $shape_re $shape_im]
        incr count
        set sum_shape [expr {$sum_shape + $shape_re}]
        set sum_squares [expr {$sum_squares + $shape_re ** 2 + $shape_im ** 2}]
        set sum_y [expr {$sum_y + $y_re}]
        set sum_cross [expr {$sum_cross + $shape_re * $y_re + $shape_im * $y_im}]
    }
    set determinant [expr {$count * $sum_squares - $sum_shape ** 2}]
    if {$determinant <= 0} {
        error "the lag at $pole Hz is not determined by [llength $frequencies] frequencies"
    }
    set gm [expr {($sum_y * $sum_squares - $sum_shape * $sum_cross) / $determinant}]
    set share [expr {($count * $sum_cross - $sum_shape * $sum_y) / $determinant}]
    set residual 0.0
    foreach y $ys shape $shapes {
        lassign $y y_re y_im
        lassign $shape shape_re shape_im
        set residual [expr {$residual + ($y_re - $gm - $share * $shape_re) ** 2 + ($y_im - $share * $shape_im) ** 2}]
    }
    return [list $gm $share $residual]
}

# Lag of the given stages through one offset's transadmittance, its pole
# searched on a log grid a decade beyond the frequencies at each end and
# refined by golden section. Returns a dict of gm, share, pole and residual.
proc model_fit::lag_offset {frequencies ys stages} {
    if {[llength $frequencies] < 4} {
        error "[llength $frequencies] frequencies are too few for a lag"
    }
    set low [expr {log10([tcl::mathfunc::min {*}$frequencies]) - 1}]
    set high [expr {log10([tcl::mathfunc::max {*}$frequencies]) + 1}]
    set steps [expr {int(ceil(20 * ($high - $low)))}]
    set best ""
    for {set k 0} {$k <= $steps} {incr k} {
        set x [expr {$low + ($high - $low) * $k / $steps}]
        set residual [lindex [model_fit::lag_at $frequencies $ys [expr {10 ** $x}] $stages] 2]
        if {$best eq "" || $residual < [lindex $best 1]} {
            set best [list $x $residual]
        }
    }
    set step [expr {($high - $low) / $steps}]
    set a [expr {max($low, [lindex $best 0] - $step)}]
    set b [expr {min($high, [lindex $best 0] + $step)}]
    set golden [expr {(sqrt(5) - 1) / 2}]
    for {set k 0} {$k < 40} {incr k} {
        set c [expr {$b - $golden * ($b - $a)}]
        set d [expr {$a + $golden * ($b - $a)}]
        if {[lindex [model_fit::lag_at $frequencies $ys [expr {10 ** $c}] $stages] 2] <
                [lindex [model_fit::lag_at $frequencies $ys [expr {10 ** $d}] $stages] 2]} {
            set b $d
        } else {
            set a $c
        }
    }
    set pole [expr {10 ** (0.5 * ($a + $b))}]
    lassign [model_fit::lag_at $frequencies $ys $pole $stages] gm share residual
    return [dict create gm $gm share $share pole $pole residual $residual]
}

# Weighted least squares through small normal equations, by Gaussian
# elimination with partial pivoting. Each row holds the basis values at one
# point.
proc model_fit::weighted_fit {rows values weights} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size} {
        error "[llength $rows] points are too few for $size coefficients"
    }
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j <= $size} {incr j} {
            set sum 0.0
            foreach row $rows value $values weight $weights {
                set right [expr {$j < $size ? [lindex $row $j] : $value}]
                set sum [expr {$sum + $weight ** 2 * [lindex $row $i] * $right}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {[lindex $matrix $pivot $k] == 0.0} {
            error "the points do not determine $size coefficients"
        }
        set line [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $k]
        lset matrix $k $line
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set coefficients [lrepeat $size 0.0]
    for {set k [expr {$size - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $matrix $k $size]
        for {set j [expr {$k + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $k $j] * [lindex $coefficients $j]}]
        }
        lset coefficients $k [expr {$sum / [lindex $matrix $k $k]}]
    }
    return $coefficients
}

# Even part of each OTA's transadmittance at each pair of opposite offsets,
# divided by its transadmittance at zero offset in units of its value at the
# lowest frequency, which removes the OTA's own poles. The tables are offset
# and AC table pairs with the real and imaginary parts in the named columns.
# Returns the frequencies and a list of offset and response pairs, the
# offsets positive and rising.
proc model_fit::lag_data {tables real_name imaginary_name} {
    set frequencies ""
    set responses {}
    foreach {offset table} $tables {
        set fs [measure::column $table frequency]
        if {$frequencies eq ""} {
            set frequencies $fs
        } elseif {$fs ne $frequencies} {
            error "the AC table at $offset V has other frequencies than the first"
        }
        set ys {}
        foreach re [measure::column $table $real_name] im [measure::column $table $imaginary_name] {
            lappend ys [list $re $im]
        }
        dict set responses [expr {double($offset)}] $ys
    }
    if {![dict exists $responses 0.0]} {
        error "no AC table at zero offset"
    }
    set reference [dict get $responses 0.0]
    set scale [lindex $reference 0 0]
    if {$scale <= 0} {
        error "the transadmittance at zero offset is $scale S, so the AC has the wrong sign or no gain"
    }
    set pairs {}
    foreach offset [lsort -real [dict keys $responses]] {
        if {$offset <= 0} {
            continue
        }
        if {![dict exists $responses [expr {-$offset}]]} {
            error "the offset $offset V has no partner at [expr {-$offset}] V"
        }
        set ys {}
        foreach up [dict get $responses $offset] down [dict get $responses [expr {-$offset}]] zero $reference {
            set re [expr {0.5 * ([lindex $up 0] + [lindex $down 0])}]
            set im [expr {0.5 * ([lindex $up 1] + [lindex $down 1])}]
            set h_re [expr {[lindex $zero 0] / $scale}]
            set h_im [expr {[lindex $zero 1] / $scale}]
            set norm [expr {$h_re ** 2 + $h_im ** 2}]
            lappend ys [list [expr {($re * $h_re + $im * $h_im) / $norm}] [expr {($im * $h_re - $re * $h_im) / $norm}]]
        }
        lappend pairs $offset $ys
    }
    if {[llength $pairs] < 6} {
        error "[expr {[llength $pairs] / 2}] pairs of offsets are too few for the boost's lag"
    }
    return [list $frequencies $pairs]
}

# The boost's lag from the transadmittance at pairs of offsets, for a state
# x = (v/span)^2 behind the squared input. At an offset v the lag of a share
# s1 + s2 (x + s) per volt of input removes 2x (s1 + 2 s2 x) of the Gm,
# through one stage or two equal stages at the pole that the state x gives.
# Of the stage counts in choices, the one that fits the offsets better, with
# the same count of parameters, is kept. The pole is fitted as a polynomial of the state of at most second
# order, in relative error, and must stay positive over the whole state.
# A lag that explains less than three quarters of the responses' spread
# about their Gm is not resolved, and the model then carries none.
proc model_fit::boost_lag {tables real_name imaginary_name span {choices {1 2}}} {
    lassign [model_fit::lag_data $tables $real_name $imaginary_name] frequencies pairs
    set best ""
    foreach stages $choices {
        set points {}
        set total 0.0
        foreach {offset ys} $pairs {
            set point [model_fit::lag_offset $frequencies $ys $stages]
            dict set point offset $offset
            lappend points $point
            set total [expr {$total + [dict get $point residual]}]
        }
        if {$best eq "" || $total < [lindex $best 1]} {
            set best [list $stages $total $points]
        }
    }
    lassign $best stages residual points

    # spread of the responses with no lag
    set spread 0.0
    foreach {offset ys} $pairs {
        set mean 0.0
        foreach y $ys {
            set mean [expr {$mean + [lindex $y 0] / [llength $ys]}]
        }
        foreach y $ys {
            set spread [expr {$spread + ([lindex $y 0] - $mean) ** 2 + [lindex $y 1] ** 2}]
        }
    }
    set explained [expr {$spread > 0 ? 1 - $residual / $spread : 0.0}]
    set result [dict create stages $stages explained $explained points $points \
        share1 0.0 share2 0.0 pole0 [expr {10 * [tcl::mathfunc::max {*}$frequencies]}] pole1 0.0 pole2 0.0]
    if {$explained < 0.75} {
        dict set result stages 1
        return $result
    }

    # share against the state
    set rows {}
    set shares {}
    set states {}
    set poles {}
    set weights {}
    foreach point $points {
        set x [expr {([dict get $point offset] / $span) ** 2}]
        lappend rows [list [expr {2 * $x}] [expr {4 * $x * $x}]]
        lappend shares [dict get $point share]
        lappend states $x
        lappend poles [dict get $point pole]
        lappend weights [expr {1.0 / [dict get $point pole]}]
    }
    lassign [model_fit::weighted_fit $rows $shares [lrepeat [llength $rows] 1.0]] share1 share2
    dict set result share1 $share1
    dict set result share2 $share2

    # pole against the state, of the highest order that stays positive
    for {set order [expr {min(2, [llength $points] - 2)}]} {$order >= 0} {incr order -1} {
        set rows [lmap x $states {
            set row {}
            for {set k 0} {$k <= $order} {incr k} {
                lappend row [expr {$x ** $k}]
            }
            set row
        }]
        set coefficients [concat [model_fit::weighted_fit $rows $poles $weights] [lrepeat [expr {2 - $order}] 0.0]]
        set lowest ""
        for {set k 0} {$k <= 100} {incr k} {
            set pole [model_fit::evaluate $coefficients [expr {$k / 100.0}]]
            if {$lowest eq "" || $pole < $lowest} {
                set lowest $pole
            }
        }
        if {$lowest > 0} {
            lassign $coefficients pole0 pole1 pole2
            dict set result pole0 $pole0
            dict set result pole1 $pole1
            dict set result pole2 $pole2
            return $result
        }
    }
    error "the fitted pole of the boost's lag is not positive over the state"
}

# share of the Gm that lags at an input v, and the pole there
proc model_fit::lag_figures {lag v span} {
    set x [expr {($v / $span) ** 2}]
    set share [expr {2 * $x * ([dict get $lag share1] + 2 * [dict get $lag share2] * $x)}]
    set pole [model_fit::evaluate [list [dict get $lag pole0] [dict get $lag pole1] [dict get $lag pole2]] $x]
    return [list $share $pole]
}

# Largest difference between a transadmittance ys (real and imaginary pairs),
# even in the input, at the frequencies and that of the curve and the fitted
# lag at an input v, and the curve's slope there, both in siemens. The slope
# is taken even in the input too, since an even part of the curve adds odd
# parts to its slope.
proc model_fit::lag_check {frequencies ys coefficients lag v span} {
    set slope [expr {0.5 * ([model_fit::slope $coefficients $v] + [model_fit::slope $coefficients [expr {-$v}]])}]
    lassign [model_fit::lag_figures $lag $v $span] share pole
    set stages [dict get $lag stages]
    set largest 0.0
    foreach f $frequencies y $ys {
        lassign [model_fit::lag_shape $f $pole $stages] shape_re shape_im
        set largest [expr {max($largest, hypot([lindex $y 0] - $slope - $share * $shape_re, [lindex $y 1] - $share * $shape_im))}]
    }
    return [list $largest $slope]
}

# Common-mode loop of an OTA from its common-mode transadmittance ys (real and
# imaginary pairs, positive where the loop pulls the outputs back) at the
# frequencies, as a conductance of which a share acts behind one pole. The
# current of the output capacitance cout at each output is taken out first,
# since the model carries it apart, and only the frequencies up to top are
# fitted. Returns a dict of the conductance at DC, the slow share, the pole
# and the part of the response's spread that the pole explains. A slow path
# that explains less than three quarters of it is not resolved, and the
# share is then zero.
proc model_fit::common_loop {frequencies ys cout top} {
    set fitted {}
    set points {}
    foreach f $frequencies y $ys {
        if {$f <= $top} {
            lappend fitted $f
            lappend points [list [lindex $y 0] [expr {[lindex $y 1] - 4 * acos(-1) * $f * $cout}]]
        }
    }
    set fit [model_fit::lag_offset $fitted $points 1]
    set gcm [dict get $fit gm]
    if {$gcm <= 0} {
        error "the common-mode loop's conductance is $gcm S, so the AC has the wrong sign or no loop"
    }
    set mean 0.0
    foreach y $points {
        set mean [expr {$mean + [lindex $y 0] / [llength $points]}]
    }
    set spread 0.0
    foreach y $points {
        set spread [expr {$spread + ([lindex $y 0] - $mean) ** 2 + [lindex $y 1] ** 2}]
    }
    set explained [expr {$spread > 0 ? 1 - [dict get $fit residual] / $spread : 0.0}]
    set share [expr {$explained < 0.75 ? 0.0 : [dict get $fit share] / $gcm}]
    return [dict create gcm $gcm share $share pole [dict get $fit pole] explained $explained]
}

# Largest difference between a model's common-mode transadmittance ys, less
# that of its output capacitance, and the loop that the fit gives, at the
# frequencies up to top, in siemens.
proc model_fit::loop_check {frequencies ys gcm loop cout top} {
    set share [dict get $loop share]
    set largest 0.0
    foreach f $frequencies y $ys {
        if {$f > $top} {
            continue
        }
        lassign [model_fit::lag_shape $f [dict get $loop pole] 1] shape_re shape_im
        set expected_re [expr {$gcm * (1 + $share * $shape_re)}]
        set expected_im [expr {$gcm * $share * $shape_im + 4 * acos(-1) * $f * $cout}]
        set largest [expr {max($largest, hypot([lindex $y 0] - $expected_re, [lindex $y 1] - $expected_im))}]
    }
    return $largest
}
