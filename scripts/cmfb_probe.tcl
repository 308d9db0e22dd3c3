# The bench copy of ota senses its outputs through VCVS elements in series,
# whose gain of 0 leaves the circuit as it is. The cmfb bench sets the gain of
# both OTAs of one node to 1 and injects there, which keeps the DC loop closed
# and the sense gates loaded as in the filter.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh cmfb_probe.tcl OTA_NETLIST PROBE_NETLIST"
    exit 2
}
lassign $argv source target

set channel [open $source r]
set lines [split [read $channel] \n]
close $channel

set output {}
set inside 0
set probed 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[string match -nocase .subckt [lindex $words 0]] && [lindex $words 1] eq "ota"} {
        set inside 1
    } elseif {$inside && [string match -nocase .ends* [lindex $words 0]]} {
        if {$probed != 1} {
            puts stderr "$source: found $probed cmfb instances in ota, expected one"
            exit 1
        }
        lappend output "einject_p sense_p OUTP inject 0 0"
        lappend output "einject_n sense_n OUTN inject 0 0"
        set inside 0
    } elseif {$inside && [string match -nocase x* [lindex $words 0]] && [lindex $words end] eq "cmfb"} {
        set p [lsearch -exact $words OUTP]
        set n [lsearch -exact $words OUTN]
        if {$p < 0 || $n < 0} {
            puts stderr "$source: the cmfb instance does not sense OUTP and OUTN"
            exit 1
        }
        set words [lreplace $words $p $p sense_p]
        set words [lreplace $words $n $n sense_n]
        set line [join $words " "]
        incr probed
    }
    lappend output $line
}
if {$probed == 0} {
    puts stderr "$source: no ota subcircuit with a cmfb instance"
    exit 1
}

file mkdir [file dirname $target]
set channel [open $target w]
puts $channel "* written by scripts/cmfb_probe.tcl from $source for the cmfb bench"
puts -nonewline $channel [join $output \n]
close $channel
