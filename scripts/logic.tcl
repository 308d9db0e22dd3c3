source [file join [file dirname [info script]] logic_checks.tcl]
source [file join [file dirname [info script]] logic_reset.tcl]

# Cases of each run, in microseconds. A window starts and ends a quarter of
# a clock period away from the edges and the samples. Each case lists the
# states that its samples must show in order, and what else it must give:
# oscillation (steady on OSC_OUT within the start-up limit of the later of
# the last TEST rise and the last reset release in the window, at a frequency
# near the cutoff), settling (outputs back at VCM and OSC_OUT quiet) and
# reset (NORMAL at once when RST_N falls).
set runs {
    logic {
        clock 1
        cases {
            {entry 2.25 29.75 {NORMAL ARMED REVERSED KICKED} oscillation}
            {exit 29.75 41.75 {KICKED RELEASED NORMAL} settling}
            {{TEST pulse between clock edges} 41.75 45.75 {NORMAL} settling}
            {{TEST pulse across a clock edge} 45.75 57.75 {NORMAL ARMED RELEASED NORMAL} settling}
            {{TEST low for a clock during entry} 57.75 83.75
                {NORMAL ARMED RELEASED ARMED REVERSED KICKED} oscillation}
            {{reset in test mode} 83.75 93.75 {KICKED NORMAL} {reset settling}}
            {{TEST raised in reset} 93.75 120 {NORMAL ARMED REVERSED KICKED} {reset oscillation}}
        }
    }
    logic_slow_clock {
        clock 0.5
        cases {
            {entry 2.5 35.5 {NORMAL ARMED REVERSED KICKED} oscillation}
            {exit 35.5 52 {KICKED RELEASED NORMAL} settling}
        }
    }
    logic_fast_clock {
        clock 4
        cases {
            {entry 2.0625 27.9375 {NORMAL ARMED REVERSED KICKED} oscillation}
            {exit 27.9375 36 {KICKED RELEASED NORMAL} settling}
        }
    }
}

proc require_environment {names} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
}

proc copy_into {source folder name} {
    if {![file readable $source]} {
        error "no file $source"
    }
    set target [file join $folder $name]
    if {[file normalize $source] ne [file normalize $target]} {
        file copy -force $source $target
    }
}

# Runs a deck in the run folder.
proc simulate {root folder deck} {
    set log [file join $folder [file rootname [file tail $deck]].log]
    set status [catch {exec ngspice -b [file join $root benches $deck] > $log 2>@1}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        error "ngspice failed on $deck ($log)"
    }
    set failure [measure::ngspice_failure $text]
    if {$failure ne ""} {
        error "ngspice reports $failure on $deck ($log)"
    }
}

proc main {} {
    global env runs
    require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD '$vdd' is not a supply voltage"
    }
    set root [pwd]
    set folder [file normalize $env(SIGNOFF_DIR)]
    file mkdir $folder

    # run folder
    copy_into $env(SIGNOFF_HEADER) $folder header.spice
    copy_into $env(SIGNOFF_NETLIST) $folder cells.spice
    copy_into [file join $root build model ota.osdi] $folder ota.osdi

    # model fitted to the OTAs in place
    set fit [file join $folder fit]
    file mkdir $fit
    set dir $env(SIGNOFF_DIR)
    set env(SIGNOFF_DIR) $fit
    set status [catch {exec tclsh [file join $root scripts model_bench.tcl] fit > [file join $fit fit.log] 2>@1}]
    set env(SIGNOFF_DIR) $dir
    if {$status} {
        error "the model's fit failed ([file join $fit fit.log])"
    }
    copy_into [file join $fit biquad_model.spice] $folder biquad_model.spice
    copy_into [file join $fit ota_models.spice] $folder ota_models.spice
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa"
    puts $handle "set num_threads=1"
    puts $handle "set norefvalue"
    puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
    close $handle

    # reset test
    set counts [logic_reset [file join $root rtl test_ctrl.sv] [file join $folder reset]]
    set unknown [dict get $counts unknown_outputs]
    set checks 1
    set failures 0
    if {[dict get $counts wrong_outputs] > 0} {
        puts "miss: reset test: [dict get $counts wrong_outputs] known outputs off NORMAL's after reset"
        incr failures
    }

    # co-simulation
    set image [file join $folder test_ctrl.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image [file join $root benches test_ctrl_cosim.sv] \
            [file join $root rtl test_ctrl.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set here [pwd]
    cd $folder
    simulate $root $folder logic_cutoff.sp
    dict for {name run} $runs {
        simulate $root $folder $name.sp
    }
    cd $here

    # cutoff of the model filter in normal mode
    set response [measure::read_table [file join $folder cutoff.txt]]
    set cutoff [measure::cutoff [measure::column $response frequency] [measure::column $response gain] 5e3]
    puts "model filter cutoff [format %.1f [expr {$cutoff / 1e3}]] kHz"

    dict for {name description} $runs {
        set clock [dict get $description clock]
        set run [logic::run [measure::read_table [file join $folder $name.txt]] $vdd]
        set expected [logic::expected $run]
        set end [lindex [dict get $run time] end]
        foreach case [dict get $description cases] {
            lassign $case title from to order kinds
            set from [expr {$from * 1e-6}]
            set to [expr {$to * 1e-6}]
            set label "$title, $clock MHz"
            if {$to > $end * (1 + 1e-9)} {
                error "$name ends at $end s, before the case $label"
            }
            set results [list \
                sequence [logic::check_sequence $run $expected $from $to] \
                order [logic::check_order $run $expected $from $to $order] \
                overlap [logic::check_overlap $run $from $to] \
                causes [logic::check_causes $run $from $to]]
            set notes {}
            if {"reset" in $kinds} {
                lappend results reset [logic::check_reset_response $run $from $to]
                set delay [logic::reset_delay $run $from $to]
                if {$delay > 0} {
                    lappend notes "outputs move [format %.2f [expr {$delay * 1e9}]] ns after RST_N falls"
                }
            }
            if {"oscillation" in $kinds} {
                set requested $from
                set times [dict get $run time]
                foreach vector {test reset} {
                    foreach t [measure::crossings $times [dict get $run $vector] [expr {$vdd / 2.0}] rising] {
                        if {$t >= $from && $t < $to} {
                            set requested [expr {max($requested, $t)}]
                        }
                    }
                }
                lappend results startup [logic::check_startup $run $requested $from $to]
                lappend results frequency [logic::check_frequency $run $cutoff $from $to]
                if {![catch {logic::oscillation $run $from $to} oscillation]} {
                    lassign $oscillation start frequency
                    lappend notes "steady [format %.1f [expr {($start - $requested) * 1e6}]] us after the request" \
                        "[format %.1f [expr {$frequency / 1e3}]] kHz, [format %.3f [expr {$frequency / $cutoff}]] of the cutoff"
                }
            }
            if {"settling" in $kinds} {
                lappend results settled [logic::check_settled $run $from $to]
                lappend results quiet [logic::check_quiet $run $from $to]
                if {![catch {logic::settling $run $from $to} settling]} {
                    lappend notes "outputs within [format %.0f [expr {$logic::settle_band * 1e3}]] mV of VCM [format %.1f [expr {$settling * 1e6}]] us after NORMAL"
                }
            }
            set missed 0
            foreach {check reason} $results {
                incr checks
                if {$reason ne ""} {
                    puts "miss: $label: $check: $reason"
                    incr failures
                    incr missed
                }
            }
            set verdict [expr {$missed ? "$missed of [expr {[llength $results] / 2}] checks missed" : "passed"}]
            set seen [join [logic::order $run $expected $from $to] { to }]
            puts "case $label: [join [concat [list $verdict $seen] $notes] {, }]"
        }
    }

    puts "checks = $checks"
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[catch main message]} {
    puts stderr "logic: $message"
    exit 1
}
