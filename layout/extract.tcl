set layout [file normalize build/layout/ota.gds]
set schematic [file normalize build/ota/ota.spice]
set output [file normalize build/layout/ota_extracted.spice]
set work [file normalize build/layout/extract]

# Parallel units of equal size are merged into one instance with M, and mult
# is set to the same count, because the kit's mismatch term divides by
# sqrt(l w mult) and would otherwise give the merged device one unit's spread.
# Magic writes its .ext files into the working folder.
file mkdir $work
cd $work
gds read $layout
load ota
select top cell
extract do local
extract all
ext2spice subcircuit top on
ext2spice merge conservative
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o $work/ota.spice

# port order of the schematic
set channel [open $schematic r]
set order {}
foreach line [split [read $channel] \n] {
    if {[regexp -nocase {^\.subckt\s+ota\s+(.*)$} $line -> ports]} {
        set order [regexp -all -inline {\S+} $ports]
    }
}
close $channel
if {$order eq ""} {
    puts stderr "no .subckt ota in $schematic"
    exit 1
}

set channel [open $work/ota.spice r]
set lines [split [read $channel] \n]
close $channel
set result {}
set found 0
foreach line $lines {
    if {[regexp -nocase {^\.subckt\s+ota\s+(.*)$} $line -> ports]} {
        if {[lsort [regexp -all -inline {\S+} $ports]] ne [lsort $order]} {
            puts stderr "extracted ports {$ports} differ from the schematic's {$order}"
            exit 1
        }
        set line ".subckt ota $order"
        incr found
    } elseif {[regexp {\sM=(\S+)} $line -> count]} {
        append line " mult=$count"
    }
    lappend result $line
}
if {$found != 1} {
    puts stderr "$work/ota.spice holds $found ota subcircuits"
    exit 1
}
set channel [open $output w]
puts $channel "* written by layout/extract.tcl from build/layout/ota.gds with Magic, parallel units merged"
puts -nonewline $channel [join $result \n]
close $channel
quit -noprompt
