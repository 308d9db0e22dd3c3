# The bench copy of biquad feeds each OTA's CMFB sense ports through VCVS
# elements in series, whose gain of 0 leaves the circuit as it is. The cmfb
# bench sets the gain of both OTAs of one node to 1 and injects there, which
# keeps the DC loop closed and the sense gates loaded as in the filter.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh cmfb_probe.tcl BIQUAD_NETLIST PROBE_NETLIST"
    exit 2
}
lassign $argv source target

set channel [open $source r]
set lines [split [read $channel] \n]
close $channel

set output {}
set probes {}
set inside 0
set found 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[string match -nocase .subckt [lindex $words 0]] && [lindex $words 1] eq "biquad"} {
        set inside 1
        incr found
    } elseif {$inside && [string match -nocase .ends* [lindex $words 0]]} {
        lappend output {*}$probes
        set inside 0
    } elseif {$inside && [string match -nocase x* [lindex $words 0]] && [lindex $words end] eq "ota"} {
        # ports INP INN OUTP OUTN SENSE_P SENSE_N follow the name
        set name [lindex $words 0]
        lassign [lrange $words 3 6] outp outn sense_p sense_n
        if {$sense_p ne $outp || $sense_n ne $outn} {
            puts stderr "$source: $name senses $sense_p and $sense_n, not its outputs $outp and $outn"
            exit 1
        }
        set words [lreplace $words 5 6 ${name}_sense_p ${name}_sense_n]
        set line [join $words " "]
        lappend probes "einject_${name}_p ${name}_sense_p $outp inject 0 0"
        lappend probes "einject_${name}_n ${name}_sense_n $outn inject 0 0"
    }
    lappend output $line
}
if {$found != 1 || [llength $probes] != 8} {
    puts stderr "$source: expected one biquad with four ota instances, found $found and [expr {[llength $probes] / 2}]"
    exit 1
}

file mkdir [file dirname $target]
set channel [open $target w]
puts $channel "* written by scripts/cmfb_probe.tcl from $source for the cmfb bench"
puts -nonewline $channel [join $output \n]
close $channel
