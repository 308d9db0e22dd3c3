package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases signals.tcl]
set work [file join $root build tests posts]
file delete -force $work
file mkdir $work

# runs a post script on a folder and returns its figures as a dict
proc post {script folder {vdd 1.8} {arguments {}}} {
    global root env
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) $vdd
    set text [exec tclsh [file join $root scripts $script] {*}$arguments 2>@1]
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unparsed line '$line' from $script"
        }
        dict set figures $name $value
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc case {name} {
    global work
    file join $work $name
}

# frequency response
test ac-butterworth {a 500 kHz response reads 500 kHz and 0 dB} -body {
    signals::response [case ac_flat] ac.txt 500e3 0
    set figures [post post_ac.tcl [case ac_flat]]
    list [near [dict get $figures f3db_khz] 500 1] [near [dict get $figures gain_5k_db] 0 0.01]
} -result {1 1}

test ac-low {a low response reads its own cutoff and gain} -body {
    signals::response [case ac_low] ac.txt 450e3 -0.4
    set figures [post post_ac.tcl [case ac_low]]
    list [near [dict get $figures f3db_khz] 450 1] [near [dict get $figures gain_5k_db] -0.4 0.01]
} -result {1 1}

test ac-missing {a run with no data fails} -body {
    file mkdir [case empty]
    post post_ac.tcl [case empty]
} -returnCodes error -match glob -result {*no data file*}

# distortion
test thd-known {harmonics of 1% and 0.5% read -39.03 dB} -body {
    signals::distorted [case thd] thd.txt {0.01 0.005}
    set figures [post post_thd.tcl [case thd] 1.8 {5e3 1}]
    list [near [dict get $figures thd_db] -39.03 0.02] [near [dict get $figures h2_db] -40 0.02] \
        [near [dict get $figures h3_db] -46.02 0.02] [expr {[dict get $figures h4_db] < -90}]
} -result {1 1 1 1}

test thd-tone {a 50 kHz tone over its last two periods reads its own harmonics} -body {
    signals::distorted [case thd_tone] thd.txt {0.002 0.01} 50e3 100e-6
    set figures [post post_thd.tcl [case thd_tone] 1.8 {50e3 2}]
    list [near [dict get $figures thd_db] -39.83 0.02] [near [dict get $figures h2_db] -53.98 0.02] \
        [near [dict get $figures h3_db] -40 0.02]
} -result {1 1 1}

test thd-tone-too-short {a run shorter than the periods asked for fails} -body {
    signals::distorted [case thd_short] thd.txt {0.01} 50e3 100e-6
    post post_thd.tcl [case thd_short] 1.8 {5e3 1}
} -returnCodes error -match glob -result {*lies outside the data*}

test thd-no-tone {a run without the tone and window fails} -body {
    signals::distorted [case thd_bare] thd.txt {0.01}
    post post_thd.tcl [case thd_bare]
} -returnCodes error -match glob -result {*usage*}

test thd-garbled {a garbled data file fails} -body {
    file mkdir [case garbled]
    set channel [open [file join [case garbled] thd.txt] w]
    puts $channel "time output\n0 0\n1e-6 NaNx\n2e-6 0"
    close $channel
    post post_thd.tcl [case garbled] 1.8 {5e3 1}
} -returnCodes error -match glob -result {*is not a number*}

test thd-cm-low-worse {the worse common mode is reported when it is the low one} -body {
    signals::distorted [case cm_low_worse] thd_low.txt {0.02}
    signals::distorted [case cm_low_worse] thd_high.txt {0.01}
    near [dict get [post post_thd_cm.tcl [case cm_low_worse]] thd_db] -33.98 0.02
} -result 1

test thd-cm-high-worse {the worse common mode is reported when it is the high one} -body {
    signals::distorted [case cm_high_worse] thd_low.txt {0.01}
    signals::distorted [case cm_high_worse] thd_high.txt {0.02}
    near [dict get [post post_thd_cm.tcl [case cm_high_worse]] thd_db] -33.98 0.02
} -result 1

test thd-cm-missing {one missing common mode fails} -body {
    signals::distorted [case cm_one] thd_low.txt {0.01}
    post post_thd_cm.tcl [case cm_one]
} -returnCodes error -match glob -result {*no data file*}

test ac-cm-orders {the gain and cutoff farther from target are reported in both orders} -body {
    signals::response [case ac_cm_a] ac_low.txt 480e3 -0.1
    signals::response [case ac_cm_a] ac_high.txt 530e3 0.3
    signals::response [case ac_cm_b] ac_low.txt 530e3 0.3
    signals::response [case ac_cm_b] ac_high.txt 480e3 -0.1
    signals::response [case ac_cm_c] ac_low.txt 440e3 0.1
    signals::response [case ac_cm_c] ac_high.txt 510e3 -0.2
    lmap folder {ac_cm_a ac_cm_b ac_cm_c} gain {0.3 0.3 -0.2} cutoff {530 530 440} {
        set figures [post post_ac_cm.tcl [case $folder]]
        list [near [dict get $figures gain_5k_db] $gain 0.01] [near [dict get $figures f3db_khz] $cutoff 2]
    }
} -result {{1 1} {1 1} {1 1}}

# common-mode loops
test cmfb-a-worse {the node with less margin is reported when it is node A} -body {
    signals::loop [case cmfb_a_worse] cmfb_a.txt 100 10e3 1e6
    signals::loop [case cmfb_a_worse] cmfb_b.txt 100 10e3 5e6
    set figures [post post_cmfb.tcl [case cmfb_a_worse]]
    list [expr {[dict get $figures pm_deg] == [dict get $figures pm_a_deg]}] \
        [expr {[dict get $figures pm_a_deg] < [dict get $figures pm_b_deg]}] \
        [near [dict get $figures pm_a_deg] 51.8 1.0]
} -result {1 1 1}

test cmfb-b-worse {the node with less margin is reported when it is node B} -body {
    signals::loop [case cmfb_b_worse] cmfb_a.txt 100 10e3 5e6
    signals::loop [case cmfb_b_worse] cmfb_b.txt 100 10e3 1e6
    set figures [post post_cmfb.tcl [case cmfb_b_worse]]
    list [expr {[dict get $figures pm_deg] == [dict get $figures pm_b_deg]}] \
        [near [dict get $figures pm_b_deg] 51.8 1.0]
} -result {1 1}

test cmfb-missing-node {a run without node B fails} -body {
    signals::loop [case cmfb_one] cmfb_a.txt 100 10e3 1e6
    post post_cmfb.tcl [case cmfb_one]
} -returnCodes error -match glob -result {*no data file*}

# power
test power-windows {idle and tone windows read their own power} -body {
    signals::power [case power] 150e-6 200e-6
    set figures [post post_power.tcl [case power]]
    list [near [dict get $figures idle_uw] 150 0.1] [near [dict get $figures power_uw] 200 0.2]
} -result {1 1}

# two tones
test function-alias {a 5 MHz tone 1% of the 50 kHz tone reads -40 dB} -body {
    signals::two_tones [case function] 0.15 0.0015
    set figures [post post_function.tcl [case function]]
    list [near [dict get $figures alias_db] -40 0.05] [near [dict get $figures pass_mvpp] 300 0.5]
} -result {1 1}

# test mode
test test-oscillation {ratio, amplitude, start-up and recovery of a known oscillation} -body {
    signals::response [case test] ac.txt 500e3 0
    signals::oscillation [case test] 1.8 485e3 0.2
    set figures [post post_test.tcl [case test]]
    list [near [dict get $figures freq_ratio] 0.97 0.002] \
        [near [dict get $figures amplitude_mvpp] 400 4] \
        [near [dict get $figures startup_us] 14.07 0.1] \
        [expr {[dict get $figures recovery_us] > 1.2 && [dict get $figures recovery_us] < 2.4}]
} -result {1 1 1 1}

test test-no-oscillation {a run that never oscillates fails} -body {
    signals::response [case still] ac.txt 500e3 0
    signals::oscillation [case still] 1.8 485e3 0.0
    post post_test.tcl [case still]
} -returnCodes error -match glob -result {*}

# power-up
test powerup-slower-n {the slower output sets the settling time} -body {
    signals::powerup [case powerup_n] 1.8 2e-6 4e-6
    near [dict get [post post_powerup.tcl [case powerup_n]] settle_us] 13.83 0.05
} -result 1

test powerup-slower-p {the slower output sets it in the other order too} -body {
    signals::powerup [case powerup_p] 1.8 4e-6 2e-6
    near [dict get [post post_powerup.tcl [case powerup_p]] settle_us] 13.83 0.05
} -result 1

test powerup-dead {outputs that sit at a VCM stuck low fail} -body {
    signals::powerup [case powerup_dead] 1.8 2e-6 4e-6 0.0
    post post_powerup.tcl [case powerup_dead]
} -returnCodes error -match glob -result {*not near 0.6 VDD*}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
