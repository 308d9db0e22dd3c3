package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a curve sampled every 5 mV over +/-350 mV, as the bench sweeps it
proc curve {script} {
    set voltages {}
    set currents {}
    for {set n -70} {$n <= 70} {incr n} {
        set v [expr {$n * 0.005}]
        lappend voltages $v
        lappend currents [apply [list {v n} $script] $v $n]
    }
    return [list $voltages $currents]
}

# the 9th-order curve that every fit test starts from
set known {1e-8 30e-6 2e-7 -40e-6 -3e-7 60e-6 0 -200e-6 0 300e-6}
lassign [curve {model_fit::evaluate $::known $v}] voltages currents

# fit
test fit-known {a 9th-order curve gives back its coefficients} -body {
    set found [dict get [model_fit::fit $voltages $currents 0.35] coefficients]
    set errors {}
    foreach c $found k $known scale {1e-9 1e-9 1e-8 1e-7 1e-6 1e-5 1e-4 1e-3 1e-2 1e-1} {
        if {![near $c $k [expr {1e-4 * $scale}]]} {
            lappend errors "$c for $k"
        }
    }
    set errors
} -result {}

test fit-gm {the Gm at zero is c1, so a factor of 2 shows} -body {
    near [dict get [model_fit::fit $voltages $currents 0.35] gm] 30e-6 1e-9
} -result 1

test fit-full-scale {the full-scale current is the current at +300 mV} -body {
    near [dict get [model_fit::fit $voltages $currents 0.35] full_scale] [model_fit::evaluate $known 0.3] 1e-10
} -result 1

test fit-exact {an exact polynomial leaves no residual} -body {
    expr {[dict get [model_fit::fit $voltages $currents 0.35] residual_pct] < 1e-6}
} -result 1

# A 2 nA ripple of alternating sign is nearly orthogonal to the polynomial,
# and no polynomial brings its largest residual under 2 nA. Least squares
# alone left 0.02962% of the 8.0515 uA full scale.
test fit-residual {a 2 nA ripple on an 8 uA full scale reads 2 nA} -body {
    lassign [curve {expr {[model_fit::evaluate $::known $v] + ($n % 2 ? 2e-9 : -2e-9)}}] v i
    set fit [model_fit::fit $v $i 0.35]
    near [dict get $fit residual_pct] [expr {100 * 2e-9 / [dict get $fit full_scale]}] 2e-5
} -result 1

# A 2 nA Chebyshev term of tenth order swings 11 times between its extremes
# over the range, so the best polynomial of ninth order leaves it whole,
# 2 nA, where least squares on the even grid leaves 4.08 nA.
test fit-minimax {a tenth-order Chebyshev term of 2 nA reads 2 nA, half of the least-squares figure} -body {
    lassign [curve {
        set x [expr {$v / 0.35}]
        set t0 1.0
        set t1 $x
        for {set k 2} {$k <= 10} {incr k} {
            set t2 [expr {2 * $x * $t1 - $t0}]
            set t0 $t1
            set t1 $t2
        }
        expr {[model_fit::evaluate $::known $v] + 2e-9 * $t1}
    }] v i
    set fit [model_fit::fit $v $i 0.35]
    set plain [model_fit::least_squares $v $i 9 0.35]
    set largest [tcl::mathfunc::max {*}[lmap x $v y $i {expr {abs([model_fit::evaluate $plain $x] - $y)}}]]
    list [near [dict get $fit residual_pct] [expr {100 * 2e-9 / [dict get $fit full_scale]}] 2e-5] \
        [near $largest 4.08e-9 0.01e-9]
} -result {1 1}

test least-squares-weights {a point weighted by almost nothing does not pull the fit} -body {
    set i [lreplace $currents 90 90 [expr {[lindex $currents 90] + 1e-6}]]
    set weights [lreplace [lrepeat [llength $currents] 1.0] 90 90 1e-12]
    set found [model_fit::least_squares $voltages $i 9 0.35 $weights]
    set errors {}
    foreach c $found k $known scale {1e-9 1e-9 1e-8 1e-7 1e-6 1e-5 1e-4 1e-3 1e-2 1e-1} {
        if {![near $c $k [expr {1e-4 * $scale}]]} {
            lappend errors "$c for $k"
        }
    }
    set errors
} -result {}

test least-squares-weight-count {weights of the wrong count fail} -body {
    model_fit::least_squares $voltages $currents 9 0.35 {1 1 1}
} -returnCodes error -match glob -result {3 weights for 141 points}

test fit-sign {a sweep of the wrong sign fails} -body {
    model_fit::fit $voltages [lmap i $currents {expr {-$i}}] 0.35
} -returnCodes error -match glob -result {*wrong sign*}

test fit-too-few {too few points fail} -body {
    model_fit::least_squares {-0.1 0 0.1} {-1 0 1} 9 0.35
} -returnCodes error -match glob -result {*too few*}

test fit-degenerate {points at one voltage fail} -body {
    model_fit::least_squares [lrepeat 30 0.1] [lrepeat 30 1.0] 9 0.35
} -returnCodes error -match glob -result {*do not determine*}

# distortion of the fitted curve
test thd-third {v - v^3 at 300 mV peak has its third harmonic at -32.35 dB} -body {
    set thd [model_fit::curve_thd {0 1 0 -1} 0.3]
    near $thd [expr {20 * log10(0.3 ** 3 / 4 / (0.3 - 0.75 * 0.3 ** 3))}] 0.01
} -result 1

test thd-second {v + 0.2 v^2 at 300 mV peak has its second harmonic at -30.46 dB} -body {
    near [model_fit::curve_thd {0 1 0.2} 0.3] [expr {20 * log10(0.2 * 0.3 / 2)}] 0.01
} -result 1

test thd-sign {the sign of the curve does not change its distortion} -body {
    near [model_fit::curve_thd {0 -1 0 1} 0.3] [model_fit::curve_thd {0 1 0 -1} 0.3] 1e-9
} -result 1

test thd-linear {a straight line has no distortion} -body {
    expr {[model_fit::curve_thd {1e-9 30e-6} 0.3] < -200}
} -result 1

# worst of the OTAs
test worst-first {the larger value first} -body {
    model_fit::worst {gm1 0.03 gm2 0.01}
} -result {gm1 0.03}

test worst-last {the larger value last} -body {
    model_fit::worst {gm1 0.01 gm2 0.03}
} -result {gm2 0.03}

test worst-negative {the least negative distortion is the worst} -body {
    model_fit::worst {gm1 -60 gm2 -55 gm3 -58}
} -result {gm2 -55}

test worst-empty {nothing to compare fails} -body {
    model_fit::worst {}
} -returnCodes error -match glob -result {no values*}

# sweeps read from files
test sweep-garbled {a sweep with a value that is no number fails} -body {
    model_fit::sweep [measure::read_table [file join $cases model_sweep_garbled.txt]] vdiff_gm1 idiff_gm1 0.35
} -returnCodes error -match glob -result {*line 40: '-4.800000e-06e' is not a number}

test sweep-missing {a missing sweep fails} -body {
    model_fit::sweep [measure::read_table [file join $cases model_sweep_none.txt]] vdiff_gm1 idiff_gm1 0.35
} -returnCodes error -match glob -result {no data file*}

test sweep-short {a sweep of 13 points over +/-300 mV fails} -body {
    model_fit::sweep [measure::read_table [file join $cases model_sweep_short.txt]] vdiff_gm1 idiff_gm1 0.35
} -returnCodes error -match glob -result {*points}

test sweep-one-end {a sweep short at the positive end fails} -body {
    model_fit::sweep [measure::read_table [file join $cases model_sweep_one_end.txt]] vdiff_gm1 idiff_gm1 0.35
} -returnCodes error -match glob -result {*does not cover +/-0.35 V}

test sweep-column {a sweep without the OTA's column fails} -body {
    model_fit::sweep [measure::read_table [file join $cases model_sweep_one_end.txt]] vdiff_gm2 idiff_gm2 0.35
} -returnCodes error -match glob -result {no vector 'vdiff_gm2'*}

test sweep-falling {a sweep that falls fails} -body {
    set table [dict create vdiff [lreverse $voltages] idiff [lreverse $currents]]
    model_fit::sweep $table vdiff idiff 0.35
} -returnCodes error -match glob -result {*does not rise*}

test sweep-range {the fitted range holds the 141 points within +/-350 mV} -body {
    set table [dict create vdiff [concat -0.4 $voltages 0.4] idiff [concat 0 $currents 0]]
    llength [lindex [model_fit::sweep $table vdiff idiff 0.35] 0]
} -result 141

# output conductance, input common mode and common-mode current
test conductance-known {40 nS rising by 50 nS/V^2 and 1.5 uS/V^4 reads back} -body {
    set high {}
    set low {}
    foreach v $voltages {
        set g [expr {40e-9 + 50e-9 * $v ** 2 + 1.5e-6 * $v ** 4}]
        lappend high [expr {1e-6 * $v - $g * 0.01}]
        lappend low [expr {1e-6 * $v + $g * 0.01}]
    }
    lmap c [model_fit::conductance $voltages $high $low 0.02 0.35] {format %.4g $c}
} -result {4e-08 5e-08 1.5e-06}

test conductance-sign {a current out of OUTP that rises with OUTP gives a negative conductance} -body {
    set high [lmap v $voltages {expr {40e-9 * 0.01}}]
    set low [lmap v $voltages {expr {-40e-9 * 0.01}}]
    format %.4g [lindex [model_fit::conductance $voltages $high $low 0.02 0.35] 0]
} -result -4e-08

test conductance-short {output steps shorter than the sweep fail} -body {
    model_fit::conductance $voltages [lrange $currents 1 end] $currents 0.02 0.35
} -returnCodes error -match glob -result {*points for 141 voltages}

# sweeps with the outputs held 20 mV, 300 mV and 600 mV apart, of an OTA
# whose output conductance is 40 nS + 50 nS/V^2 v^2 + 1.5 uS/V^4 v^4 and
# rises with the output swing by 13 nS/V^2 + 55 nS/V^4 v^2 + 0.6 uS/V^6 v^4
proc swing_pairs {{swings {0.01 0.15 0.3}} {sign 1}} {
    set pairs {}
    foreach swing $swings {
        set high {}
        set low {}
        foreach v $::voltages {
            set g [expr {40e-9 + 50e-9 * $v ** 2 + 1.5e-6 * $v ** 4 + $sign * $swing ** 2 * (13e-9 + 55e-9 * $v ** 2 + 0.6e-6 * $v ** 4)}]
            lappend high [expr {1e-6 * $v - $g * $swing}]
            lappend low [expr {1e-6 * $v + $g * $swing}]
        }
        lappend pairs [expr {2 * $swing}] $high $low
    }
    return $pairs
}

test output-conductance-known {a conductance that rises with the input and the output swing reads back} -body {
    lmap c [model_fit::output_conductance $voltages [swing_pairs] 0.35] {format %.4g $c}
} -result {4e-08 5e-08 1.5e-06 1.3e-08 5.5e-08 6e-07}

test output-conductance-sign {a conductance that falls with the output swing reads negative} -body {
    lmap c [lrange [model_fit::output_conductance $voltages [swing_pairs {0.01 0.15 0.3} -1] 0.35] 3 end] {format %.4g $c}
} -result {-1.3e-08 -5.5e-08 -6e-07}

test output-conductance-one-step {one output step does not give the rise with the swing} -body {
    model_fit::output_conductance $voltages [swing_pairs {0.01 0.01}] 0.35
} -returnCodes error -match glob -result {1 output step is too few*}

test output-conductance-short {an output step shorter than the sweep fails} -body {
    set pairs [swing_pairs]
    lset pairs 4 [lrange [lindex $pairs 4] 1 end]
    model_fit::output_conductance $voltages $pairs 0.35
} -returnCodes error -match glob -result {the output steps of 0.3 V have 140 and 141 points for 141 voltages}

test output-conductance-garbled {a swing sweep with a value that is no number fails} -body {
    measure::read_table [file join $cases model_swing_garbled.txt]
} -returnCodes error -match glob -result {*line 3: '1.2x5e-06' is not a number}

test scale-known {a curve 0.2% high reads 1.002} -body {
    format %.6f [model_fit::scale $known $voltages [lmap i $currents {expr {1.002 * $i}}]]
} -result 1.002000

test scale-zero {a zero curve fails} -body {
    model_fit::scale {0 0} $voltages $currents
} -returnCodes error -match glob -result {*zero*}

test square-law {a common-mode current of 5 nA + 0.3 uA/V^2 reads 0.3 uA/V^2} -body {
    format %.4g [model_fit::square_law $voltages [lmap v $voltages {expr {5e-9 + 0.3e-6 * $v * $v}}] 0.35]
} -result 3e-07

test square-law-sign {a falling common-mode current reads negative} -body {
    format %.4g [model_fit::square_law $voltages [lmap v $voltages {expr {-1.4e-6 * $v * $v}}] 0.35]
} -result -1.4e-06

# even charge from AC tables at input offsets
# Each table holds an even part and the odd part 2 omega ke v of the charge
# ke v^2 at 10 kHz, and a smaller charge at 1 MHz.
proc charge_tables {ke {offsets {-0.2 0 0.2}}} {
    set tables {}
    foreach v $offsets {
        set even [expr {-8.6e-9 - 1.2e-5 * $v * $v}]
        lappend tables $v [dict create frequency {1e4 1e6} \
            im_gm1 [list [expr {$even + 4 * acos(-1) * 1e4 * $ke * $v}] [expr {$even + 4 * acos(-1) * 1e6 * 0.02 * $ke * $v}]]]
    }
    return $tables
}

test charge-known {an even charge of -300 fF/V at 10 kHz reads back} -body {
    format %.4g [model_fit::even_charge [charge_tables -3e-13] im_gm1 1e4]
} -result -3e-13

test charge-sign {a charge of the other sign reads positive} -body {
    format %.4g [model_fit::even_charge [charge_tables 3e-13] im_gm1 1e4]
} -result 3e-13

test charge-order {the tables in reverse order of offset give the same charge} -body {
    set tables {}
    foreach {v table} [charge_tables -3e-13] {
        set tables [linsert $tables 0 $v $table]
    }
    format %.4g [model_fit::even_charge $tables im_gm1 1e4]
} -result -3e-13

test charge-pairs {two pairs of offsets give the same charge} -body {
    format %.4g [model_fit::even_charge [charge_tables -3e-13 {-0.2 -0.1 0.1 0.2}] im_gm1 1e4]
} -result -3e-13

test charge-frequency {the 1 MHz point is read from its own row} -body {
    format %.4g [model_fit::even_charge [charge_tables -3e-13] im_gm1 1e6]
} -result -6e-15

test charge-no-point {a table without the frequency fails} -body {
    model_fit::even_charge [charge_tables -3e-13] im_gm1 1e5
} -returnCodes error -match glob -result {*no point at 1e5 Hz}

test charge-unpaired {an offset without its partner of opposite sign fails} -body {
    model_fit::even_charge [charge_tables -3e-13 {-0.2 0 0.1}] im_gm1 1e4
} -returnCodes error -match glob -result {*offset -0.2 V has no partner*}

test charge-zero {tables at zero offset alone fail} -body {
    model_fit::even_charge [charge_tables -3e-13 {0}] im_gm1 1e4
} -returnCodes error -match glob -result {no AC table away from zero*}

test charge-column {a table without the OTA's column fails} -body {
    model_fit::even_charge [charge_tables -3e-13] im_gm2 1e4
} -returnCodes error -match glob -result {no vector 'im_gm2'*}

test charge-garbled {an AC table with a value that is no number fails} -body {
    measure::read_table [file join $cases model_ac_garbled.txt]
} -returnCodes error -match glob -result {*line 3: '-8.2390x237e-07' is not a number}

test charge-missing {a missing AC table fails} -body {
    measure::read_table [file join $cases model_ac_none.txt]
} -returnCodes error -match glob -result {no data file*}

# boost's lag from the transadmittance at offsets
test lag-shape-one {one stage at its pole removes half the share, a quarter turn behind} -body {
    lmap x [model_fit::lag_shape 1e5 1e5 1] {format %.6f $x}
} -result {-0.500000 -0.500000}

test lag-shape-two {two stages at their pole remove the whole share in phase and half in quadrature} -body {
    lmap x [model_fit::lag_shape 1e5 1e5 2] {format %.6f $x}
} -result {-1.000000 -0.500000}

# AC tables at offsets of 50 mV steps over +/-350 mV, 4 frequencies a decade
# from 1 kHz to 10 MHz, of an OTA whose Gm 30 uS - 2 uS x falls to a lagging
# share 2x (s1 + 2 s2 x) at the state x = (v/350 mV)^2, behind stages of the
# pole p0 + p1 x + p2 x^2, and whose own pole at 30 MHz and an odd part of the
# transadmittance must not disturb the fit.
proc lag_tables {stages share1 share2 poles {offsets {}}} {
    if {$offsets eq ""} {
        for {set k -7} {$k <= 7} {incr k} {
            lappend offsets [expr {$k * 0.05}]
        }
    }
    set frequencies {}
    for {set k 12} {$k <= 28} {incr k} {
        lappend frequencies [expr {10 ** ($k / 4.0)}]
    }
    set tables {}
    foreach v $offsets {
        set x [expr {($v / 0.35) ** 2}]
        set gm [expr {30e-6 - 2e-6 * $x}]
        set share [expr {2 * $x * ($share1 + 2 * $share2 * $x)}]
        set pole [model_fit::evaluate $poles $x]
        set table [dict create frequency $frequencies re_gm1 {} im_gm1 {}]
        foreach f $frequencies {
            lassign [model_fit::lag_shape $f $pole $stages] shape_re shape_im
            set y_re [expr {$gm + $share * $shape_re}]
            set y_im [expr {$share * $shape_im + 1e-6 * $v * $f / 1e5}]
            set ratio [expr {$f / 30e6}]
            set h_re [expr {1 / (1 + $ratio ** 2)}]
            set h_im [expr {-$ratio / (1 + $ratio ** 2)}]
            dict lappend table re_gm1 [expr {$y_re * $h_re - $y_im * $h_im}]
            dict lappend table im_gm1 [expr {$y_re * $h_im + $y_im * $h_re}]
        }
        lappend tables $v $table
    }
    return $tables
}

# The stages and whatever share or pole differs from the expected by more
# than 0.1% of the sum of its coefficients' magnitudes.
proc lag_misses {lag stages shares poles} {
    set misses [expr {[dict get $lag stages] == $stages ? {} : [list "[dict get $lag stages] stages"]}]
    foreach names {{share1 share2} {pole0 pole1 pole2}} expected [list $shares $poles] {
        set scale 0.0
        foreach value $expected {
            set scale [expr {$scale + abs($value)}]
        }
        foreach name $names value $expected {
            if {![near [dict get $lag $name] $value [expr {1e-3 * $scale}]]} {
                lappend misses "$name [dict get $lag $name]"
            }
        }
    }
    return $misses
}

test lag-two-stages {two stages of a known pole and share read back} -body {
    lag_misses [model_fit::boost_lag [lag_tables 2 12e-6 -2e-6 {40e3 700e3 -300e3}] re_gm1 im_gm1 0.35] \
        2 {12e-6 -2e-6} {40e3 700e3 -300e3}
} -result {}

test lag-one-stage {one stage of a known pole and share reads back} -body {
    lag_misses [model_fit::boost_lag [lag_tables 1 8e-6 1e-6 {20e3 300e3 0}] re_gm1 im_gm1 0.35] \
        1 {8e-6 1e-6} {20e3 300e3 0}
} -result {}

test lag-choices {two stages held to one stage give one stage} -body {
    dict get [model_fit::boost_lag [lag_tables 2 12e-6 -2e-6 {40e3 700e3 -300e3}] re_gm1 im_gm1 0.35 {1}] stages
} -result 1

test lag-sign {a share that raises the Gm with frequency reads negative} -body {
    lag_misses [model_fit::boost_lag [lag_tables 1 -8e-6 0 {2e6 0 0}] re_gm1 im_gm1 0.35] \
        1 {-8e-6 0} {2e6 0 0}
} -result {}

test lag-three-pairs {three pairs of offsets fit a pole of first order} -body {
    lag_misses [model_fit::boost_lag [lag_tables 2 12e-6 -2e-6 {40e3 700e3 0} {-0.3 -0.2 -0.1 0 0.1 0.2 0.3}] re_gm1 im_gm1 0.35] \
        2 {12e-6 -2e-6} {40e3 700e3 0}
} -result {}

test lag-none {an OTA with no lag gets none} -body {
    set lag [model_fit::boost_lag [lag_tables 1 0 0 {1e5 0 0}] re_gm1 im_gm1 0.35]
    list [dict get $lag stages] [dict get $lag share1] [dict get $lag share2]
} -result {1 0.0 0.0}

test lag-figures {the share at 300 mV and the pole there} -body {
    set lag [dict create share1 12e-6 share2 -2e-6 pole0 40e3 pole1 700e3 pole2 -300e3]
    set x [expr {(0.3 / 0.35) ** 2}]
    lassign [model_fit::lag_figures $lag 0.3 0.35] share pole
    list [near $share [expr {2 * $x * (12e-6 - 4e-6 * $x)}] 1e-12] [near $pole [expr {40e3 + 700e3 * $x - 300e3 * $x * $x}] 1e-6]
} -result {1 1}

test lag-unpaired {an offset without its partner of opposite sign fails} -body {
    model_fit::boost_lag [lag_tables 2 12e-6 -2e-6 {40e3 700e3 -300e3} {-0.2 -0.1 0 0.1 0.2 0.25 0.3 0.35}] re_gm1 im_gm1 0.35
} -returnCodes error -match glob -result {*offset 0.25 V has no partner*}

test lag-no-zero {tables without zero offset fail} -body {
    model_fit::boost_lag [lag_tables 2 12e-6 -2e-6 {40e3 700e3 -300e3} {-0.2 -0.1 0.1 0.2}] re_gm1 im_gm1 0.35
} -returnCodes error -match glob -result {no AC table at zero offset}

test lag-few {two pairs of offsets are too few} -body {
    model_fit::boost_lag [lag_tables 2 12e-6 -2e-6 {40e3 700e3 -300e3} {-0.2 -0.1 0 0.1 0.2}] re_gm1 im_gm1 0.35
} -returnCodes error -match glob -result {2 pairs of offsets are too few*}

test lag-column {tables without the real part fail} -body {
    model_fit::boost_lag [lag_tables 2 12e-6 -2e-6 {40e3 700e3 -300e3}] re_gm2 im_gm1 0.35
} -returnCodes error -match glob -result {no vector 're_gm2'*}

test lag-frequencies {tables at other frequencies fail} -body {
    set tables [lag_tables 2 12e-6 -2e-6 {40e3 700e3 -300e3}]
    set table [lindex $tables end]
    dict set table frequency [lreplace [dict get $table frequency] 0 0 999.0]
    lset tables end $table
    model_fit::boost_lag $tables re_gm1 im_gm1 0.35
} -returnCodes error -match glob -result {*other frequencies than the first}

test lag-wrong-sign {a transadmittance of the wrong sign fails} -body {
    set tables {}
    foreach {v table} [lag_tables 2 12e-6 -2e-6 {40e3 700e3 -300e3}] {
        dict set table re_gm1 [lmap y [dict get $table re_gm1] {expr {-$y}}]
        dict set table im_gm1 [lmap y [dict get $table im_gm1] {expr {-$y}}]
        lappend tables $v $table
    }
    model_fit::boost_lag $tables re_gm1 im_gm1 0.35
} -returnCodes error -match glob -result {*wrong sign or no gain}

test lag-garbled {an AC table of the lag with a value that is no number fails} -body {
    measure::read_table [file join $cases model_ac_lag_garbled.txt]
} -returnCodes error -match glob -result {*line 4: '2.9715e-05.1' is not a number}

test slope-known {the slope of the known curve at 300 mV} -body {
    set expected [expr {30e-6 + 2 * 2e-7 * 0.3 - 3 * 40e-6 * 0.09 - 4 * 3e-7 * 0.027 + 5 * 60e-6 * 0.0081 - 7 * 200e-6 * 0.3 ** 6 + 9 * 300e-6 * 0.3 ** 8}]
    near [model_fit::slope $known 0.3] $expected 1e-15
} -result 1

# the model's transadmittance at +/-300 mV, even in the input, against the
# curve and the fitted lag
proc check_points {coefficients lag {scale 1.0}} {
    set slope [expr {0.5 * ([model_fit::slope $coefficients 0.3] + [model_fit::slope $coefficients -0.3])}]
    lassign [model_fit::lag_figures $lag 0.3 0.35] share pole
    set frequencies {}
    set ys {}
    for {set k 12} {$k <= 28} {incr k} {
        set f [expr {10 ** ($k / 4.0)}]
        lassign [model_fit::lag_shape $f [expr {$scale * $pole}] [dict get $lag stages]] shape_re shape_im
        lappend frequencies $f
        lappend ys [list [expr {$slope + $share * $shape_re}] [expr {$share * $shape_im}]]
    }
    list $frequencies $ys
}
set check_lag [dict create stages 2 share1 12e-6 share2 -2e-6 pole0 40e3 pole1 700e3 pole2 -300e3]

test lag-check-same {a model that carries the fitted lag departs from it by nothing} -body {
    lassign [check_points $known $check_lag] frequencies ys
    lassign [model_fit::lag_check $frequencies $ys $known $check_lag 0.3 0.35] difference slope
    list [expr {$difference < 1e-15}] [near $slope [expr {0.5 * ([model_fit::slope $known 0.3] + [model_fit::slope $known -0.3])}] 1e-15]
} -result {1 1}

test lag-check-even {a curve with a strong even part is checked against its even slope} -body {
    set curve [lreplace $known 2 2 2e-5]
    lassign [check_points $curve $check_lag] frequencies ys
    lassign [model_fit::lag_check $frequencies $ys $curve $check_lag 0.3 0.35] difference slope
    expr {$difference < 1e-15 && abs($slope - [model_fit::slope $curve 0.3]) > 1e-6}
} -result 1

test lag-check-pole {a model whose pole is twice the fitted one departs by over 1% of its Gm} -body {
    lassign [check_points $known $check_lag 2.0] frequencies ys
    lassign [model_fit::lag_check $frequencies $ys $known $check_lag 0.3 0.35] difference slope
    expr {$difference > 0.01 * $slope}
} -result 1

test lag-check-sign {a model whose share has the other sign departs by over 1% of its Gm} -body {
    lassign [check_points $known [dict merge $check_lag {share1 -12e-6 share2 2e-6}]] frequencies ys
    lassign [model_fit::lag_check $frequencies $ys $known $check_lag 0.3 0.35] difference slope
    expr {$difference > 0.01 * $slope}
} -result 1

test weighted-fit {a weighted quadratic through exact points reads back} -body {
    set rows [lmap x {0 0.25 0.5 0.75 1} {list 1 $x [expr {$x * $x}]}]
    set values [lmap x {0 0.25 0.5 0.75 1} {expr {40e3 + 700e3 * $x - 300e3 * $x * $x}}]
    lmap c [model_fit::weighted_fit $rows $values {1 2 3 4 5}] {format %.6g $c}
} -result {40000 700000 -300000}

test weighted-fit-singular {points at one state do not determine a line} -body {
    model_fit::weighted_fit {{1 0.5} {1 0.5} {1 0.5}} {1 2 3} {1 1 1}
} -returnCodes error -match glob -result {*do not determine*}

# common-mode loop from its AC against the output common mode
# A loop of 48 uS of which 77% lies behind a pole at 33 kHz, seen through
# 50 fF at each output, from 1 kHz to 10 MHz at four points a decade. Above
# 1 MHz the points carry a fast pole that the fit must not see.
proc loop_points {gcm share pole cout} {
    set frequencies {}
    set ys {}
    for {set k 12} {$k <= 28} {incr k} {
        set f [expr {10 ** ($k / 4.0)}]
        lassign [model_fit::lag_shape $f $pole 1] shape_re shape_im
        set y_re [expr {$gcm * (1 + $share * $shape_re)}]
        set y_im [expr {$gcm * $share * $shape_im + 4 * acos(-1) * $f * $cout}]
        if {$f > 1.01e6} {
            set y_re [expr {0.5 * $y_re}]
        }
        lappend frequencies $f
        lappend ys [list $y_re $y_im]
    }
    list $frequencies $ys
}

proc loop_misses {loop gcm share pole} {
    set misses {}
    foreach name {gcm share pole} value [list $gcm $share $pole] {
        if {![near [dict get $loop $name] $value [expr {1e-4 * abs($value)}]]} {
            lappend misses "$name [dict get $loop $name]"
        }
    }
    return $misses
}

test loop-known {a loop with a slow share behind a pole reads back} -body {
    lassign [loop_points 48e-6 0.77 33e3 50e-15] frequencies ys
    loop_misses [model_fit::common_loop $frequencies $ys 50e-15 1e6] 48e-6 0.77 33e3
} -result {}

test loop-capacitance {the output capacitance is taken out before the fit} -body {
    lassign [loop_points 48e-6 0.77 33e3 0] frequencies ys
    set plain [model_fit::common_loop $frequencies $ys 0 1e6]
    lassign [loop_points 48e-6 0.77 33e3 200e-15] frequencies ys
    set loaded [model_fit::common_loop $frequencies $ys 200e-15 1e6]
    expr {[loop_misses $plain 48e-6 0.77 33e3] eq {} && [loop_misses $loaded 48e-6 0.77 33e3] eq {}}
} -result 1

test loop-fast {a loop that rises with frequency reads a negative slow share} -body {
    lassign [loop_points 48e-6 -0.4 100e3 50e-15] frequencies ys
    loop_misses [model_fit::common_loop $frequencies $ys 50e-15 1e6] 48e-6 -0.4 100e3
} -result {}

test loop-flat {a loop with no slow path gets no slow share} -body {
    lassign [loop_points 48e-6 0 33e3 50e-15] frequencies ys
    dict get [model_fit::common_loop $frequencies $ys 50e-15 1e6] share
} -result 0.0

test loop-sign {an AC of the wrong sign fails} -body {
    lassign [loop_points 48e-6 0.77 33e3 50e-15] frequencies ys
    model_fit::common_loop $frequencies [lmap y $ys {lmap x $y {expr {-$x}}}] 50e-15 1e6
} -returnCodes error -match glob -result {*wrong sign or no loop}

test loop-few {too few frequencies below the top fail} -body {
    lassign [loop_points 48e-6 0.77 33e3 50e-15] frequencies ys
    model_fit::common_loop $frequencies $ys 50e-15 3e3
} -returnCodes error -match glob -result {2 frequencies are too few*}

test loop-garbled {an AC table of the loop with a value that is no number fails} -body {
    measure::read_table [file join $cases model_loop_garbled.txt]
} -returnCodes error -match glob -result {*line 2: '4.79x6e-05' is not a number}

test loop-missing {a missing AC table of the loop fails} -body {
    measure::read_table [file join $cases model_loop_none.txt]
} -returnCodes error -match glob -result {no data file*}

test loop-check-same {a model that carries the fitted loop departs from it by nothing} -body {
    lassign [loop_points 48e-6 0.77 33e3 50e-15] frequencies ys
    set loop [dict create gcm 48e-6 share 0.77 pole 33e3]
    expr {[model_fit::loop_check $frequencies $ys 48e-6 $loop 50e-15 1e6] < 1e-15}
} -result 1

test loop-check-pole {a model whose slow pole is twice the fitted one departs by over 1% of its loop} -body {
    lassign [loop_points 48e-6 0.77 66e3 50e-15] frequencies ys
    set loop [dict create gcm 48e-6 share 0.77 pole 33e3]
    expr {[model_fit::loop_check $frequencies $ys 48e-6 $loop 50e-15 1e6] > 0.01 * 48e-6}
} -result 1

test loop-check-share {a model whose slow share has the other sign departs by over 1% of its loop} -body {
    lassign [loop_points 48e-6 -0.77 33e3 50e-15] frequencies ys
    set loop [dict create gcm 48e-6 share 0.77 pole 33e3]
    expr {[model_fit::loop_check $frequencies $ys 48e-6 $loop 50e-15 1e6] > 0.01 * 48e-6}
} -result 1

# values echoed by a deck
test echoed-good {echoed values read by name} -body {
    model_fit::echoed "op vcm = 1.08\nop ibn_gm1 = 1.10557E-06\n" {ibn_gm1 vcm}
} -result {ibn_gm1 1.10557e-6 vcm 1.08}

test echoed-missing {a value that was not echoed fails} -body {
    model_fit::echoed "op vcm = 1.08\n" {vcm ibn_gm1}
} -returnCodes error -match glob -result {*no value of ibn_gm1}

test echoed-nan {a value that is no number fails} -body {
    model_fit::echoed "op vcm = nan\n" {vcm}
} -returnCodes error -match glob -result {*gives 'nan' for vcm}

# model parameters
test parameters {coefficients become numbered parameters} -body {
    model_fit::parameters t {1e-9 -2.5e-5}
} -result {t0=1.0000000000e-09 t1=-2.5000000000e-05}

cleanupTests
if {$tcltest::numTests(Failed) > 0} {
    exit 1
}
