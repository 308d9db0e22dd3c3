namespace eval logic_reset {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Compiles the reset testbench with an RTL file in a work folder and runs it
# in Icarus. Returns the counts of unknown and wrong outputs as a dict, and
# fails when the testbench does not run to its counts.
proc logic_reset {rtl work} {
    set bench [file join $logic_reset::root benches test_ctrl_reset.sv]
    foreach file [list $bench $rtl] {
        if {![file readable $file]} {
            error "no file $file"
        }
    }
    file mkdir $work
    set image [file join $work test_ctrl_reset.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image $bench $rtl 2>@1} message]} {
        error "iverilog failed on $rtl: $message"
    }
    set log [file join $work test_ctrl_reset.log]
    set status [catch {exec vvp -n $image > $log 2>@1}]
    set handle [open $log]
    set text [read $handle]
    close $handle

    set counts {}
    foreach name {unknown_outputs wrong_outputs} {
        if {![regexp -line "^$name = (\\d+)$" $text -> count]} {
            error "the reset test printed no $name (exit $status, $log)"
        }
        dict set counts $name $count
    }
    set found [expr {[dict get $counts unknown_outputs] + [dict get $counts wrong_outputs]}]
    if {$status != 0 && $found == 0 || $status == 0 && $found > 0} {
        error "the reset test exited with status $status and counted $found outputs ($log)"
    }
    return $counts
}

# as a command, RTL file and work folder
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh logic_reset.tcl RTL WORK"
        exit 2
    }
    if {[catch {logic_reset {*}$argv} counts]} {
        puts stderr "logic_reset: $counts"
        exit 2
    }
    dict for {name count} $counts {
        puts "$name = $count"
    }
    exit [expr {[dict get $counts unknown_outputs] + [dict get $counts wrong_outputs] > 0}]
}
