package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests logic_reset]
file delete -force $work
file mkdir $work

# exit code and output of the reset test on an RTL file
proc reset_test {rtl name} {
    global root work
    set status [catch {exec tclsh [file join $root scripts logic_reset.tcl] $rtl [file join $work $name] 2>@1} output options]
    set code 0
    if {$status} {
        set code 1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        }
    }
    return [list $code $output]
}

# a copy of the RTL with one edit, which must apply
proc edited {name pattern replacement} {
    global root work
    set handle [open [file join $root rtl test_ctrl.sv]]
    set text [read $handle]
    close $handle
    if {![regsub $pattern $text $replacement text]} {
        error "the edit for $name does not apply to the RTL"
    }
    set path [file join $work $name.sv]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test clean {the RTL has no unknown output after reset} -body {
    reset_test [file join $root rtl test_ctrl.sv] clean
} -result {0 {unknown_outputs = 0
wrong_outputs = 0}}

test state-without-reset {a state register without reset gives unknown outputs and fails} -body {
    set rtl [edited state_without_reset \
        {always_ff @\(posedge CLK or negedge RST_N\) begin\s+if \(!RST_N\)\s+state <= NORMAL;\s+else\s+state <= state_next;} \
        "always_ff @(posedge CLK) begin\n        state <= state_next;"]
    lassign [reset_test $rtl state_without_reset] code output
    regexp -line {^unknown_outputs = (\d+)$} $output -> unknown
    list $code [expr {$unknown > 0}]
} -result {1 1}

test missing-rtl {a missing RTL file cannot run and fails} -body {
    lindex [reset_test [file join $work nothing.sv] missing] 0
} -result 2

test garbled-rtl {an RTL file that does not compile fails} -body {
    set rtl [edited garbled {endmodule} {endmodul}]
    lassign [reset_test $rtl garbled] code output
    list $code [string match *iverilog* $output]
} -result {2 1}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
