set layout [file normalize build/layout/ota.gds]
set schematic [file normalize build/ota/ota.spice]
set output [file normalize build/layout/ota_extracted.spice]
set work [file normalize build/layout/extract]

# Parallel units of equal size are merged here into one instance with M, and
# mult is set to the same count, because the kit's mismatch term divides by
# sqrt(l w mult) and would otherwise give the merged device one unit's spread.
# Magic's own merge is not used, since it hands a merged device the diffusion
# area of a whole net, which M then multiplies again.
# Magic writes its .ext files into the working folder.
file mkdir $work
cd $work
gds read $layout
load ota
flatten ota_flat
load ota_flat
select top cell
extract do local
extract all
ext2spice subcircuit top on
ext2spice merge none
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

proc number {text} {
    set scale {k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set suffix [string index $text end]
    if {[dict exists $scale $suffix]} {
        return [expr {[string range $text 0 end-1] * [dict get $scale $suffix]}]
    }
    return [expr {double($text)}]
}

set channel [open $work/ota.spice r]
set lines [split [read $channel] \n]
close $channel

# parallel units, drain and source in either order
set groups [dict create]
set result {}
set found 0
foreach line $lines {
    if {[regexp -nocase {^\.subckt\s+ota_flat\s+(.*)$} $line -> ports]} {
        if {[lsort [regexp -all -inline {\S+} $ports]] ne [lsort $order]} {
            puts stderr "extracted ports {$ports} differ from the schematic's {$order}"
            exit 1
        }
        lappend result ".subckt ota $order"
        incr found
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    if {![regexp {^X} $line] || ![string match *fet* [lindex $words 5]]} {
        lappend result $line
        continue
    }
    lassign $words name drain gate source body model
    set values [dict create ad 0 as 0 pd 0 ps 0]
    foreach pair [lrange $words 6 end] {
        lassign [split $pair =] key value
        dict set values $key $value
    }
    if {[dict exists $values M]} {
        puts stderr "$name already carries M"
        exit 1
    }
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        lassign [list [dict get $values as] [dict get $values ad] [dict get $values ps] [dict get $values pd]] \
            area_drain area_source perimeter_drain perimeter_source
    } else {
        lassign [list [dict get $values ad] [dict get $values as] [dict get $values pd] [dict get $values ps]] \
            area_drain area_source perimeter_drain perimeter_source
    }
    set key [list $drain $gate $source $body $model [dict get $values w] [dict get $values l]]
    if {![dict exists $groups $key]} {
        dict set groups $key [list $name 0 0.0 0.0 0.0 0.0]
        lappend result [list group $key]
    }
    lassign [dict get $groups $key] first count ad as pd ps
    dict set groups $key [list $first [incr count] \
        [expr {$ad + [number $area_drain]}] [expr {$as + [number $area_source]}] \
        [expr {$pd + [number $perimeter_drain]}] [expr {$ps + [number $perimeter_source]}]]
}

# one instance a group, its areas the mean of its units
set merged {}
foreach line $result {
    if {[lindex $line 0] ne "group" || [llength $line] != 2} {
        lappend merged $line
        continue
    }
    set key [lindex $line 1]
    lassign $key drain gate source body model width length
    lassign [dict get $groups $key] first count ad as pd ps
    set instance "$first $drain $gate $source $body $model"
    foreach {name value} [list ad $ad pd $pd as $as ps $ps] {
        append instance " $name=[format %.6g [expr {$value / $count}]]"
    }
    append instance " w=$width l=$length"
    if {$count > 1} {
        append instance " M=$count mult=$count"
    }
    lappend merged $instance
}

# Magic writes devices in an order that changes from run to run, and the
# solver's element order can decide a marginal start-up, so the devices are
# sorted by their terminals and values and numbered again.
set result {}
set devices [dict create X {} C {}]
foreach line $merged {
    set prefix [string index $line 0]
    if {[dict exists $devices $prefix]} {
        dict lappend devices $prefix [join [lrange [regexp -all -inline {\S+} $line] 1 end]]
    } elseif {[string match .ends* $line]} {
        dict for {prefix bodies} $devices {
            set index 0
            foreach body [lsort $bodies] {
                lappend result "$prefix[incr index] $body"
            }
            dict set devices $prefix {}
        }
        lappend result $line
    } else {
        lappend result $line
    }
}
if {[llength [concat {*}[dict values $devices]]]} {
    puts stderr "$work/ota.spice has devices after its last .ends"
    exit 1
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
