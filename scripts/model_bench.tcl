source [file join [file dirname [info script]] model_fit.tcl]

# With the argument fit, the bench stops after the sweeps and the fit. With
# curves, it runs the model filter over amplitude and frequency instead of
# the comparison, for the datasheet.
set mode [expr {$argc > 0 ? [lindex $argv 0] : "full"}]
if {$mode ni {fit full curves}} {
    error "mode must be fit, full or curves, not $mode"
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        error "$name is not set"
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# kit cells of the test logic, from the kit that the header names
set header [read_file $env(SIGNOFF_HEADER)]
if {![regexp {\.include\s+(\S+)/libs\.tech/} $header -> kit]} {
    error "the header $env(SIGNOFF_HEADER) names no kit"
}
set kit_cells [file join $kit libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set osdi [file join $root build model ota.osdi]
foreach path [list $kit_cells $osdi [file join $root netlist biquad.spice]] {
    if {![file readable $path]} {
        error "no file $path"
    }
}

set otas {gm1 gm2 gm3 gm4}
set span 0.35
# output swings of the sweeps for the output conductance, and the top of the
# band over which the common-mode loop's AC is fitted, below the pole of its
# fast path
set swings {0.01 0.15 0.3}
set loop_top 1e6

# Runs a deck in the run folder and returns its log. ngspice exits 0 after
# many failures, so the log is searched too.
proc simulate {name text} {
    set deck [file join $::folder $name.sp]
    set log [file join $::folder $name.log]
    write_file $deck $text
    set start [clock milliseconds]
    cd $::folder
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $::root
    puts "$name: [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    set output [read_file $log]
    if {$status} {
        error "ngspice failed on $name.sp ($message), see $log"
    }
    set failure [measure::ngspice_failure $output]
    if {$failure ne ""} {
        error "ngspice reports $failure on $name.sp, see $log"
    }
    return $output
}

# The harness names its netlists from the project's root, and ngspice runs
# in the run folder, so its includes are made absolute.
proc harness {} {
    set lines {}
    foreach line [split [read_file [file join $::root benches harness.spice]] \n] {
        if {[regexp {^\.include\s+(\S+)$} $line -> path]} {
            set line ".include [file join $::root $path]"
        }
        lappend lines $line
    }
    set path [file join $::folder harness.spice]
    write_file $path [join $lines \n]
    return $path
}

# The biquad with each OTA's instance line rewritten by a command prefix,
# which takes the OTA's name and its twelve nodes.
proc biquad {name rewrite} {
    set lines {}
    set count 0
    foreach line [split [read_file [file join $::root netlist biquad.spice]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp {^x(gm[1-4])$} [lindex $words 0] -> ota] && [lindex $words end] eq "ota"} {
            if {[llength $words] != 14} {
                error "the instance of $ota in the biquad has [expr {[llength $words] - 2}] nodes, not 12"
            }
            set line [{*}$rewrite $ota [lrange $words 1 12]]
            incr count
        }
        lappend lines $line
    }
    if {$count != 4} {
        error "the biquad has $count OTA instances, not 4"
    }
    set path [file join $::folder $name.spice]
    write_file $path [join $lines \n]
    return $path
}

# ammeters in each OTA's bias pins
proc probed {ota nodes} {
    lassign [lrange $nodes 7 8] ibn ibp
    set nodes [lreplace $nodes 7 8 ${ibn}_probe ${ibp}_probe]
    return "vprobe_ibn_$ota $ibn ${ibn}_probe 0\nvprobe_ibp_$ota ${ibp}_probe $ibp 0\nx$ota [join $nodes] ota"
}

proc modelled {ota nodes} {
    return "n$ota [join $nodes] ota_$ota"
}

proc filter_deck {title biquad_path extra control} {
    return [join [list "* $title" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include $::kit_cells" \
        ".include [harness]" \
        ".include $biquad_path" \
        {*}$extra \
        "vdd vdd 0 {vdd}" \
        {*}$control \
        ".end" ""] \n]
}

# filter's operating point
# The clock is held and the reset asserted, so the test logic rests in
# normal mode as it does after reset.
set probe_path [biquad biquad_probe probed]
set nodes {
    gm4_in_p xdut.xfilter.in_p gm4_in_n xdut.xfilter.in_n
    node_a_p xdut.kick_node node_a_n xdut.xfilter.an
    node_b_p outp node_b_n outn
    gm3_in_p xdut.xfilter.damp_p gm3_in_n xdut.xfilter.damp_n
    vcm vcm
}
set lets {}
set echoes {}
foreach {name node} $nodes {
    lappend lets "let $name = v($node)"
    lappend echoes "echo op $name = \$&$name"
}
foreach ota $otas {
    set index [string index $ota end]
    lappend lets "let ibn_$ota = i(v.xdut.xfilter.vprobe_ibn_$ota)" "let ibp_$ota = i(v.xdut.xfilter.vprobe_ibp_$ota)" \
        "let vibn_$ota = v(xdut.ibn$index)" "let vibp_$ota = $vdd - v(xdut.ibp$index)"
    foreach quantity {ibn ibp vibn vibp} {
        lappend echoes "echo op ${quantity}_$ota = \$&${quantity}_$ota"
    }
}
set output [simulate operating_point [filter_deck "gigquad operating point, transistor OTAs" $probe_path {
    "vd vd 0 0"
    "vclock clock_source 0 0"
    "vreset reset_source 0 0"
    "vtest test_source 0 0"
} [list ".control" "set num_threads=1" "option reltol=1e-4" "op" {*}$lets {*}$echoes ".endc"]]]
set names {}
foreach {name node} $nodes {
    lappend names $name
}
foreach ota $otas {
    lappend names ibn_$ota ibp_$ota vibn_$ota vibp_$ota
}
set op [model_fit::echoed $output $names]

proc mean {a b} {
    expr {0.5 * ([dict get $::op $a] + [dict get $::op $b])}
}

# input and output common modes of each OTA in place
set common [dict create \
    gm4 [list [mean gm4_in_p gm4_in_n] [mean node_a_p node_a_n]] \
    gm1 [list [mean node_b_p node_b_n] [mean node_a_p node_a_n]] \
    gm2 [list [mean node_a_p node_a_n] [mean node_b_p node_b_n]] \
    gm3 [list [mean gm3_in_p gm3_in_n] [mean node_b_p node_b_n]]]

# DC sweeps of the extracted OTAs
# Each OTA is driven at its own common modes and fed its own bias currents
# from the filter. The test-mode copy of Gm3 has ADAPT_OFF high and half its
# bias, which is what the bias tree gives it in test mode.
set cases [list {*}$otas gm3_test]
set charge_offsets {-0.2 0 0.2}
set charge_frequency 1e4
# AC at input offsets in 50 mV steps over the fitted range, for the even
# charge and the boost's lag
set offsets {}
for {set millivolts [expr {-round(1000 * $span)}]} {$millivolts <= round(1000 * $span)} {incr millivolts 50} {
    lappend offsets [expr {$millivolts / 1000.0}]
}
proc ac_file {offset} {
    format ac_%dmv.txt [expr {round(1000 * $offset)}]
}
proc swing_file {swing side} {
    format output_%dmv_%s.txt [expr {round(1000 * $swing)}] $side
}
set bias {}
foreach case $cases {
    set ota [lindex [split $case _] 0]
    set scale [expr {$case eq "gm3_test" ? 0.5 : 1.0}]
    dict set bias $case [list [expr {$scale * [dict get $op ibn_$ota]}] [expr {$scale * [dict get $op ibp_$ota]}]]
}
set lines [list "* OTA sweeps at the filter's operating point" \
    ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
    "* Tighten the tolerances, since solver error at the default ones swamps the fit residual." \
    ".option reltol=1e-6 abstol=1e-14 vntol=1e-9" \
    "vdm drive 0 dc 0 ac 0" "vout output_drive 0 dc 0 ac 0" \
    "vinput_shift input_shift 0 0" "voutput_shift output_shift 0 dc 0 ac 0" \
    "vvcm vcm_pin 0 [dict get $op vcm]"]
# One OTA's fixture: its inputs driven about its own common mode, its outputs
# held at theirs through 1 Ohm and metered, and its bias and supply, with the
# given instance line.
proc fixture {case instance} {
    set ota [lindex [split $case _] 0]
    lassign [dict get $::common $ota] input_common output_common
    lassign [dict get $::bias $case] ibn ibp
    set adapt [expr {$case eq "gm3_test" ? $::vdd : 0}]
    list "* $case" \
        "vsupply_$case supply_$case 0 {vdd}" \
        "vin_$case input_common_$case input_shift $input_common" \
        "einp_$case inp_$case input_common_$case drive 0 0.5" \
        "einn_$case inn_$case input_common_$case drive 0 -0.5" \
        "vhold_$case output_common_$case output_shift $output_common" \
        "eholdp_$case holdp_$case output_common_$case output_drive 0 0.5" \
        "eholdn_$case holdn_$case output_common_$case output_drive 0 -0.5" \
        "vop_$case meterp_$case holdp_$case 0" \
        "von_$case metern_$case holdn_$case 0" \
        "rop_$case outp_$case meterp_$case 1" \
        "ron_$case outn_$case metern_$case 1" \
        "ibn_$case 0 ibn_$case $ibn" \
        "ibp_$case ibp_$case 0 $ibp" \
        "vadapt_$case adapt_$case 0 $adapt" \
        [format $instance "inp_$case inn_$case outp_$case outn_$case outp_$case outn_$case vcm_pin ibn_$case ibp_$case adapt_$case supply_$case 0"]
}
foreach case $cases {
    lappend lines {*}[fixture $case "x$case %s ota"]
}

# Each sweep writes, for every OTA, its differential and common-mode
# output currents, the latter as the sum of the currents out of OUTP and OUTN.
proc sweep {source range step file {extra {}}} {
    set control [list "dc $source -$range $range $step" "let scale = v(drive)" "let output_scale = v(output_drive)"]
    set vectors {scale output_scale}
    foreach case $::cases {
        lappend control "let idiff_$case = i(vop_$case) - i(von_$case)" "let icommon_$case = i(vop_$case) + i(von_$case)"
        lappend vectors idiff_$case icommon_$case
    }
    foreach {name expression} $extra {
        lappend control "let $name = $expression"
        lappend vectors $name
    }
    lappend control "wrdata $file [join $vectors]"
    return $control
}
# AC of the common-mode output current against the output common mode,
# positive where the loop pulls the outputs back
proc loop_ac {file {cases ""}} {
    if {$cases eq ""} {
        set cases $::cases
    }
    set control [list "alter voutput_shift acmag=1" "ac dec 4 1e3 1e7"]
    set vectors {}
    foreach case $cases {
        lappend control "let loop_re_$case = -real(i(vop_$case) + i(von_$case))" "let loop_im_$case = -imag(i(vop_$case) + i(von_$case))"
        lappend vectors loop_re_$case loop_im_$case
    }
    lappend control "wrdata $file [join $vectors]" "alter voutput_shift acmag=0"
    return $control
}
set supplies {}
foreach case $cases {
    lappend supplies supply_$case "-i(vsupply_$case) - [lindex [dict get $bias $case] 1]"
}
set control [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
lappend control {*}[sweep vdm $span 0.005 sweep.txt $supplies]
# outputs swept with the inputs at their common mode
lappend control {*}[sweep vout $span 0.025 output.txt]
# output conductance against the input and the output swing
foreach swing $swings {
    lappend control "alter vout dc = $swing" {*}[sweep vdm $span 0.025 [swing_file $swing high]]
    lappend control "alter vout dc = -$swing" {*}[sweep vdm $span 0.025 [swing_file $swing low]]
}
lappend control "alter vout dc = 0"
# input common mode 10 mV up and down
lappend control "alter vinput_shift dc = 0.01" {*}[sweep vdm $span 0.025 common_high.txt]
lappend control "alter vinput_shift dc = -0.01" {*}[sweep vdm $span 0.025 common_low.txt] "alter vinput_shift dc = 0"
# common-mode loop against the output swing, from the output common mode
# 10 mV up and down
lappend control "alter voutput_shift dc = 0.01" {*}[sweep vout $span 0.025 loop_high.txt]
lappend control "alter voutput_shift dc = -0.01" {*}[sweep vout $span 0.025 loop_low.txt] "alter voutput_shift dc = 0"
# capacitances at 1 MHz, input side then output side
lappend control "alter vdm acmag=1" "ac lin 1 1e6 1e6"
foreach case $cases {
    lappend control "let cin_$case = abs(imag(i(einp_$case))) / (2 * pi * 1e6 * 0.5)" "echo op cin_$case = \$&cin_$case"
}
lappend control "alter vdm acmag=0" "alter vout acmag=1" "ac lin 1 1e6 1e6"
foreach case $cases {
    lappend control "let cout_$case = abs(imag(i(vop_$case))) / (2 * pi * 1e6 * 0.5)" "echo op cout_$case = \$&cout_$case"
}
# transadmittance at input offsets, for the even charge and the boost's lag
# The 10 kHz point is the second harmonic of the 5 kHz tone. The 1 MHz point
# shows the charge's roll-off and is not fitted.
lappend control "alter vout acmag=0" "alter vdm acmag=1"
foreach offset $offsets {
    lappend control "alter vdm dc = $offset" "ac dec 4 1e3 1e7"
    set vectors {}
    foreach case $cases {
        lappend control "let re_$case = real(i(vop_$case) - i(von_$case))" "let im_$case = imag(i(vop_$case) - i(von_$case))"
        lappend vectors re_$case im_$case
    }
    lappend control "wrdata [ac_file $offset] [join $vectors]"
}
lappend control "alter vdm dc = 0" "alter vdm acmag=0"
# common-mode loop's AC, from the output common mode
lappend control {*}[loop_ac loop_ac.txt] ".endc" ".end" ""
set output [simulate sweeps [join [concat $lines $control] \n]]
set names {}
foreach quantity {cin cout} {
    foreach case $cases {
        lappend names ${quantity}_$case
    }
}
set measured [model_fit::echoed $output $names]

# fit of each OTA
foreach name {sweep output common_high common_low loop_high loop_low loop_ac} {
    set tables($name) [measure::read_table [file join $folder $name.txt]]
}
foreach swing $swings {
    foreach side {high low} {
        set tables($swing,$side) [measure::read_table [file join $folder [swing_file $swing $side]]]
    }
}
set ac_tables {}
foreach offset $offsets {
    lappend ac_tables $offset [measure::read_table [file join $folder [ac_file $offset]]]
}
set charge_tables {}
foreach offset $charge_offsets {
    set index [lsearch -exact -real $offsets $offset]
    if {$index < 0} {
        error "no AC table at the even charge's offset $offset V"
    }
    lappend charge_tables $offset [lindex $ac_tables [expr {2 * $index + 1}]]
}
set fits {}
foreach case $cases {
    set ota [lindex [split $case _] 0]
    lassign [model_fit::sweep $tables(sweep) scale idiff_$case $span] voltages currents
    set fit [model_fit::fit $voltages $currents $span]
    set coefficients [dict get $fit coefficients]

    # output conductance, even in the input and the output swing
    set pairs {}
    foreach swing $swings {
        lappend pairs [expr {2 * $swing}] [measure::column $tables($swing,high) idiff_$case] [measure::column $tables($swing,low) idiff_$case]
    }
    foreach name {gout gout2 gout4 gswing gswing2 gswing4} \
            value [model_fit::output_conductance [measure::column $tables(0.01,high) scale] $pairs $span] {
        dict set fit $name $value
    }

    # input common mode, as the change of scale of the whole curve
    set scales {}
    foreach name {common_high common_low} {
        lappend scales [model_fit::scale $coefficients [measure::column $tables($name) scale] \
            [measure::column $tables($name) idiff_$case]]
    }
    dict set fit kicm [expr {([lindex $scales 0] - [lindex $scales 1]) / 0.02}]
    dict set fit vicm [lindex [dict get $common $ota] 0]

    # common-mode loop and the common-mode current of each swing
    foreach name {gcm gcm2 gcm4} value [model_fit::conductance [measure::column $tables(loop_high) output_scale] \
            [measure::column $tables(loop_high) icommon_$case] [measure::column $tables(loop_low) icommon_$case] 0.02 $span] {
        dict set fit $name $value
    }
    set ys {}
    foreach re [measure::column $tables(loop_ac) loop_re_$case] im [measure::column $tables(loop_ac) loop_im_$case] {
        lappend ys [list $re $im]
    }
    dict set fit loop [model_fit::common_loop [measure::column $tables(loop_ac) frequency] $ys \
        [dict get $measured cout_$case] $loop_top]
    dict set fit voffset [expr {[lindex [dict get $common $ota] 1] - [dict get $op vcm]}]
    foreach {quantity name column} {qin sweep scale qout output output_scale} {
        dict set fit $quantity [model_fit::square_law [measure::column $tables($name) $column] \
            [measure::column $tables($name) icommon_$case] $span]
    }

    dict set fit idd [measure::interpolate [measure::column $tables(sweep) scale] [measure::column $tables(sweep) supply_$case] 0.0]
    dict set fit cin [dict get $measured cin_$case]
    dict set fit cout [dict get $measured cout_$case]
    dict set fit ke [model_fit::even_charge $charge_tables im_$case $charge_frequency]
    dict set fit ke_1mhz [model_fit::even_charge $charge_tables im_$case 1e6]
    dict set fit thd [model_fit::curve_thd $coefficients $model_fit::full_scale]
    if {$case ne "gm3_test"} {
        dict set fit lag [model_fit::boost_lag $ac_tables re_$case im_$case $span]
    }
    dict set fits $case $fit
}

# figures of the fitted curves
set residuals {}
set distortions {}
foreach ota $otas {
    set fit [dict get $fits $ota]
    lappend residuals $ota [dict get $fit residual_pct]
    lappend distortions $ota [dict get $fit thd]
    measure::figure ${ota}_gm_us [expr {[dict get $fit gm] * 1e6}] %.4f
    measure::figure ${ota}_full_scale_ua [expr {[dict get $fit full_scale] * 1e6}] %.4f
    measure::figure ${ota}_residual_pct [dict get $fit residual_pct] %.5f
    measure::figure ${ota}_thd_db [dict get $fit thd] %.2f
    measure::figure ${ota}_ke_ff_per_v [expr {[dict get $fit ke] * 1e15}] %.2f
    puts "fit: $ota even charge [format %.2f [expr {[dict get $fit ke_1mhz] * 1e15}]] fF/V from the 1 MHz point"
    set lag [dict get $fit lag]
    lassign [model_fit::lag_figures $lag $model_fit::full_scale $span] share pole
    measure::figure ${ota}_lag_stages [dict get $lag stages] %d
    measure::figure ${ota}_lag_share_us [expr {$share * 1e6}] %.3f
    measure::figure ${ota}_lag_pole_khz [expr {$pole / 1e3}] %.1f
    foreach point [dict get $lag points] {
        puts [format "fit: %s lag at %+.0f mV, share %.3f uS, pole %.1f kHz" $ota \
            [expr {1000 * [dict get $point offset]}] [expr {[dict get $point share] * 1e6}] [expr {[dict get $point pole] / 1e3}]]
    }
    puts [format "fit: %s lag explains %.4f of the spread of the transadmittance" $ota [dict get $lag explained]]
    set loop [dict get $fit loop]
    measure::figure ${ota}_loop_us [expr {[dict get $fit gcm] * 1e6}] %.3f
    measure::figure ${ota}_loop_swing_pct [expr {100 * [model_fit::evaluate [list 0 [dict get $fit gcm2] [dict get $fit gcm4]] \
        [expr {$model_fit::full_scale ** 2}]] / [dict get $fit gcm]}] %.2f
    measure::figure ${ota}_loop_slow_pct [expr {100 * [dict get $loop share]}] %.2f
    measure::figure ${ota}_loop_pole_khz [expr {[dict get $loop pole] / 1e3}] %.2f
    puts [format "fit: %s slow path of the common-mode loop explains %.4f of the spread of its AC, with %.3f uS at DC" \
        $ota [dict get $loop explained] [expr {[dict get $loop gcm] * 1e6}]]
}
set test_fit [dict get $fits gm3_test]
measure::figure gm3_test_gm_us [expr {[dict get $test_fit gm] * 1e6}] %.4f
measure::figure gm3_test_residual_pct [dict get $test_fit residual_pct] %.5f
measure::figure gm3_test_ke_ff_per_v [expr {[dict get $test_fit ke] * 1e15}] %.2f
measure::figure fit_residual_pct [lindex [model_fit::worst $residuals] 1] %.5f
measure::figure ota_thd_db [lindex [model_fit::worst $distortions] 1] %.2f
puts "fit: worst residual in [lindex [model_fit::worst $residuals] 0], worst curve distortion in [lindex [model_fit::worst $distortions] 0]"

# parameters of the model
set cards {}
foreach ota $otas {
    set fit [dict get $fits $ota]
    set test [dict get $fits [expr {$ota eq "gm3" ? "gm3_test" : $ota}]]
    set words [list ".model ota_$ota ota" \
        [model_fit::parameters c [dict get $fit coefficients]] \
        [model_fit::parameters t [dict get $test coefficients]] \
        "vfit=$span vlogic=[expr {$vdd / 2.0}]"]
    set line {}
    foreach name {kicm vicm gout gout2 gout4 gswing gswing2 gswing4 gcm gcm2 gcm4 voffset qin qout idd cin cout ke} {
        lappend line [format "%s=%.8e" $name [dict get $fit $name]]
    }
    lappend line [format "kt=%.8e" [dict get $test ke]]
    set lag [dict get $fit lag]
    lappend line [format "stages=%d" [dict get $lag stages]]
    foreach name {pole0 pole1 pole2 share1 share2} {
        lappend line [format "%s=%.8e" $name [dict get $lag $name]]
    }
    set loop [dict get $fit loop]
    lappend line [format "slow_share=%.8e slow_pole=%.8e" [dict get $loop share] [dict get $loop pole]]
    lappend words [join $line] [format "ibias=%.6e vibn=%.6f vibp=%.6f" \
        [dict get $op ibn_$ota] [dict get $op vibn_$ota] [dict get $op vibp_$ota]]
    lappend cards [join $words "\n+ "]
}
write_file [file join $folder ota_models.spice] "[join $cards \n]\n"

# The model's own transadmittance at the full-scale offsets and its
# common-mode loop's AC, against the fit, so that the model carries the lag
# and the loop that the fit gives.
set peak $model_fit::full_scale
set lines [list "* model OTAs in the sweeps' fixture" ".param vdd=$vdd" \
    ".include [file join $folder ota_models.spice]" \
    "vdm drive 0 dc 0 ac 1" "vout output_drive 0 dc 0 ac 0" \
    "vinput_shift input_shift 0 0" "voutput_shift output_shift 0 dc 0 ac 0" \
    "vvcm vcm_pin 0 [dict get $op vcm]"]
foreach ota $otas {
    lappend lines {*}[fixture $ota "n$ota %s ota_$ota"]
}
set control [list ".control" "pre_osdi $osdi" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
foreach offset [list -$peak $peak] {
    lappend control "alter vdm dc = $offset" "ac dec 4 1e3 1e7"
    set vectors {}
    foreach ota $otas {
        lappend control "let re_$ota = real(i(vop_$ota) - i(von_$ota))" "let im_$ota = imag(i(vop_$ota) - i(von_$ota))"
        lappend vectors re_$ota im_$ota
    }
    lappend control "wrdata [file join $folder [format check_%dmv.txt [expr {round(1000 * $offset)}]]] [join $vectors]"
}
lappend control "alter vdm dc = 0" "alter vdm acmag=0" {*}[loop_ac [file join $folder check_loop.txt] $otas]
simulate model_check [join [concat $lines $control [list ".endc" ".end" ""]] \n]
foreach ota $otas {
    set fit [dict get $fits $ota]
    set up [measure::read_table [file join $folder [format check_%dmv.txt [expr {round(1000 * $peak)}]]]]
    set down [measure::read_table [file join $folder [format check_%dmv.txt [expr {-round(1000 * $peak)}]]]]
    set ys {}
    foreach a_re [measure::column $up re_$ota] a_im [measure::column $up im_$ota] \
            b_re [measure::column $down re_$ota] b_im [measure::column $down im_$ota] {
        lappend ys [list [expr {0.5 * ($a_re + $b_re)}] [expr {0.5 * ($a_im + $b_im)}]]
    }
    lassign [model_fit::lag_check [measure::column $up frequency] $ys [dict get $fit coefficients] [dict get $fit lag] $peak $span] \
        difference slope
    puts [format "check: %s model transadmittance within %.3f%% of the fit at +/-%.0f mV" $ota \
        [expr {100 * $difference / $slope}] [expr {1000 * $peak}]]
    if {$difference > 1e-3 * $slope} {
        error "the model of $ota departs [format %.3f%% [expr {100 * $difference / $slope}]] from its fitted transadmittance at +/-$peak V"
    }
    set table [measure::read_table [file join $folder check_loop.txt]]
    set ys {}
    foreach re [measure::column $table loop_re_$ota] im [measure::column $table loop_im_$ota] {
        lappend ys [list $re $im]
    }
    set difference [model_fit::loop_check [measure::column $table frequency] $ys [dict get $fit gcm] [dict get $fit loop] \
        [dict get $fit cout] $loop_top]
    puts [format "check: %s model common-mode loop within %.3f%% of the fit" $ota [expr {100 * $difference / [dict get $fit gcm]}]]
    if {$difference > 1e-3 * [dict get $fit gcm]} {
        error "the model of $ota departs [format %.3f%% [expr {100 * $difference / [dict get $fit gcm]}]] from its fitted common-mode loop"
    }
}
set model_path [biquad biquad_model modelled]
if {$mode eq "fit"} {
    exit 0
}

# filters with the clock held
proc sources {peak frequency} {
    list "vd vd 0 sin(0 $peak $frequency)" \
        "vclock clock_source 0 0" \
        "vreset reset_source 0 pwl(0 0 1u 0 1.001u {vdd})" \
        "vtest test_source 0 0"
}
proc transient {name stop step {print 20n}} {
    list ".control" "set num_threads=1" "option reltol=1e-4" "save v(outp) v(outn)" \
        "tran $print $stop 0 $step" "let output = v(outp) - v(outn)" \
        "set wr_singlescale" "set wr_vecnames" "wrdata $name.txt output" ".endc"
}
proc model_filter {name peak frequency stop step {print 20n}} {
    simulate $name [filter_deck "gigquad distortion, model OTAs, clock held" $::model_path \
        [concat [list ".include [file join $::folder ota_models.spice]"] [sources $peak $frequency]] \
        [linsert [transient $name $stop $step $print] 1 "pre_osdi $::osdi"]]
}
proc distortion {name frequency start stop} {
    set table [measure::read_table [file join $::folder $name.txt]]
    lindex [measure::thd [measure::column $table time] [measure::column $table output] $frequency $start $stop] 0
}

# THD of the model filter against amplitude and frequency
# The run ends 200 us after the start, or one period for a slower tone,
# and is measured over its whole periods after 200 us.
if {$mode eq "curves"} {
    set corner $env(SIGNOFF_CORNER)
    set out [file join $root build curves]
    file mkdir $out
    proc point {name peak frequency} {
        set periods [expr {int(ceil(200e-6 * $frequency - 1e-9))}]
        # The stop time is rounded as ngspice prints it, so that the window
        # ends on the last time point and not a rounding step beyond it.
        set stop [format %.9g [expr {200e-6 + $periods / double($frequency)}]]
        set step [format %.6g [expr {min(50e-9, 1.0 / ($frequency * 400))}]]
        if {[catch {
            model_filter $name $peak $frequency $stop $step
            distortion $name $frequency 200e-6 $stop
        } result]} {
            return [list failed [lindex [split $result \n] 0]]
        }
        return [list [format %.2f $result] ""]
    }
    set rows [list "amplitude_mvpp thd_db note"]
    foreach amplitude {100 200 300 400 500 600 700 800 900} {
        lassign [point amplitude_$amplitude [expr {$amplitude / 2000.0}] 5e3] thd note
        lappend rows [string trim "$amplitude $thd $note"]
    }
    write_file [file join $out ${corner}_amplitude.txt] "[join $rows \n]\n"
    set rows [list "frequency_khz thd_db note"]
    foreach frequency {1 2 5 10 20 50 100 200} {
        lassign [point frequency_$frequency 0.3 [expr {$frequency * 1e3}]] thd note
        lappend rows [string trim "$frequency $thd $note"]
    }
    write_file [file join $out ${corner}_frequency.txt] "[join $rows \n]\n"
    puts "curves: build/curves/${corner}_amplitude.txt and ${corner}_frequency.txt"
    exit 0
}

# transistor and model filters at 600 mVpp and 5 kHz
simulate filter_transistor [filter_deck "gigquad distortion, extracted OTAs, clock held" \
    [file join $root netlist biquad.spice] [sources 0.3 5k] [transient filter_transistor 400u 50n]]
model_filter filter_model 0.3 5k 400u 50n
set transistor [distortion filter_transistor 5e3 200e-6 400e-6]
set model [distortion filter_model 5e3 200e-6 400e-6]
measure::figure thd_transistor_db $transistor %.2f
measure::figure thd_model_db $model %.2f
measure::figure thd_error_db [expr {abs($model - $transistor)}] %.2f

# The same at 50 kHz, as the thd_50k bench runs it: five periods from the
# operating point, of which the last two are measured.
set tone 50e3
set stop [format %.9g [expr {5 / $tone}]]
set step [format %.6g [expr {0.5 / (1000 * $tone)}]]
set print [format %.6g [expr {0.25 / (1000 * $tone)}]]
set start [expr {3 / $tone}]
simulate filter_transistor_50k [filter_deck "gigquad distortion at 50 kHz, extracted OTAs, clock held" \
    [file join $root netlist biquad.spice] [sources 0.3 $tone] [transient filter_transistor_50k $stop $step $print]]
model_filter filter_model_50k 0.3 $tone $stop $step $print
set transistor [distortion filter_transistor_50k $tone $start $stop]
set model [distortion filter_model_50k $tone $start $stop]
measure::figure thd_transistor_50k_db $transistor %.2f
measure::figure thd_model_50k_db $model %.2f
measure::figure thd_error_50k_db [expr {abs($model - $transistor)}] %.2f
