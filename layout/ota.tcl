set output build/layout/ota.gds
set schematic build/ota/ota.spice
set probe build/layout/resistor_probe

drc off
load ota
units internal
snap internal

# placement, rows from the bottom
# A group is {pattern count members ?dummies? ?part/parts? ?left|right?}.
# alternate repeats the members in turn, centroid lays two members out as
# ABBA, sequence takes the members as written, and spread interleaves
# {member units ...} evenly. count is the units of each member. The first
# group of a row sits on the axis, and each later group is split in two
# halves about it, or kept whole on the side given. A device's fingers (nf
# times mult) are shared evenly among its units.
set rows {
    {resistors {
        {sequence - {core.R1}}
        {sequence - {adaptive.R1 adaptive.R2}}
        {sequence - {cmfb.R1 cmfb.R2}}
        {sequence - {cmfb.R3} left}
        {sequence - {cmfb.R4} left}}}
    {nmos {
        {alternate 13 {core.M5 core.M6} dummies 1/2}
        {sequence - {adaptive.M19 core.M29} dummies}}}
    {nmos {
        {alternate 13 {core.M5 core.M6} dummies 2/2}
        {sequence - {core.M29 adaptive.M19} dummies}}}
    {nmos {
        {sequence - {core.M3 core.M4 core.M3 core.M17 core.M4 core.M3 core.M4} dummies}
        {sequence - {cmfb.M19 cmfb.M20} dummies left}
        {sequence - {core.M20} right}}}
    {nmos {
        {alternate 3 {core.M26 core.M27} dummies}
        {sequence - {adaptive.M8 adaptive.M9 adaptive.M9 adaptive.M8
            adaptive.M17 adaptive.M18 adaptive.M18 adaptive.M17} dummies}
        {sequence - {core.M23} left}}}
    {nmos {
        {alternate 3 {core.M27 core.M26} dummies}
        {sequence - {adaptive.M8 adaptive.M9 adaptive.M9 adaptive.M8
            adaptive.M17 adaptive.M18 adaptive.M18 adaptive.M17} dummies}
        {sequence - {adaptive.M20} right}}}
    {nmos {
        {alternate 11 {core.M15 core.M16} dummies 1/2}
        {alternate 1 {adaptive.M7 adaptive.M16} dummies}
        {sequence - {cmfb.M3 cmfb.M4 cmfb.M8 cmfb.M7} dummies}}}
    {nmos {
        {alternate 11 {core.M15 core.M16} dummies 2/2}
        {alternate 1 {adaptive.M16 adaptive.M7} dummies}
        {alternate 2 {core.M13 core.M14} dummies}
        {sequence - {cmfb.M14 cmfb.M15} dummies left}}}
    {nmos {
        {centroid 4 {core.M1 core.M2} dummies}
        {centroid 2 {adaptive.M15 adaptive.M6} dummies}
        {centroid 2 {adaptive.M5 adaptive.M14} dummies}
        {sequence - {cmfb.M1 cmfb.M2 cmfb.M6B cmfb.M5 cmfb.M5B cmfb.M2B cmfb.M6 cmfb.M1B} dummies}}}
    {pmos {
        {sequence - {core.M9 core.M10 core.M9 core.M10 core.M9 cmfb.M9
            core.M10 core.M9 core.M10 core.M9 core.M10} dummies}
        {alternate 2 {core.M11 core.M12} dummies}
        {sequence - {core.M19 cmfb.M10}}
        {sequence - {core.M21} right}
        {sequence - {cmfb.MD1 cmfb.MX cmfb.MD2} dummies left}
        {sequence - {cmfb.M16 cmfb.M18 cmfb.M22 cmfb.M17} dummies right}}}
    {pmos {
        {alternate 13 {core.M7 core.M8} dummies 1/2}
        {sequence - {core.M18 core.M22}}
        {sequence - {cmfb.M21} left}
        {sequence - {cmfb.M13} right}}}
    {pmos {
        {alternate 13 {core.M7 core.M8} dummies 2/2}
        {sequence - {adaptive.M1 adaptive.M10}}}}
    {pmos {
        {sequence - {core.M24 core.M25 core.M24 core.M25 core.M24 core.M28
            core.M25 core.M24 core.M25 core.M24 core.M25} dummies}}}
    {pmos {
        {sequence - {core.M25 core.M24 core.M25 core.M24 core.M25 core.M28
            core.M24 core.M25 core.M24 core.M25 core.M24} dummies}}}
    {pmos {
        {sequence - {adaptive.M2 adaptive.M3 adaptive.M4 adaptive.M2
            adaptive.M11 adaptive.M13 adaptive.M12 adaptive.M11} dummies}}}
    {pmos {
        {sequence - {adaptive.M3 adaptive.M4 adaptive.M2 adaptive.M3
            adaptive.M12 adaptive.M11 adaptive.M13 adaptive.M12} dummies}}}
    {pmos {
        {sequence - {adaptive.M4 adaptive.M2 adaptive.M3 adaptive.M4
            adaptive.M13 adaptive.M12 adaptive.M11 adaptive.M13} dummies}}}
}

# Capacitor banks, each {row side members}: the members side by side, from
# the bottom of that row up, at the left or right edge of the rows. A bank
# stands clear of every row beside it; on the left it moves out to do so.
set capacitors {
    {0 right {cmfb.C3 cmfb.C4}}
    {8 left {cmfb.C1 cmfb.C2}}
}

# length in um that a resistor's snake legs come near
set resistor_leg 27.0

# drawing rules in internal units of 5 nm
proc u {microns} {expr {int(round($microns * 200.0))}}
set gap [u 0.6]
set ring_clearance [u 0.5]
set resistor_clearance [u 0.8]
set capacitor_gap [u 2.0]
set capacitor_route [u 1.5]
set tap_width [u 0.41]
set track_width [u 0.4]
set track_pitch [u 0.8]
set channel_margin [u 0.8]
set stub_width [u 0.26]
set trunk_width [u 0.5]
set trunk_pitch [u 1.3]
set power_width [u 2.0]

# netlists
proc spice_lines {path} {
    set lines {}
    set file [open $path]
    foreach line [split [read $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $file
    return $lines
}

proc subcircuit {path name} {
    set pins {}
    set body {}
    set inside 0
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $name} {
            set pins [lrange $words 2 end]
            set inside 1
        } elseif {$inside && [string equal -nocase [lindex $words 0] .ends]} {
            return [list $pins $body]
        } elseif {$inside} {
            lappend body $line
        }
    }
    error "$path holds no subcircuit $name"
}

proc parameter {line name {default ""}} {
    if {![regexp -nocase "\\s${name}=(\[0-9.eE+-\]+)" $line -> value]} {
        if {$default ne ""} {return $default}
        error "no $name in: $line"
    }
    return $value
}

# Flat devices keyed by block and instance, core.M1, nets in lower case. A
# transistor's w and nf are those of all its fingers, W and nf times mult.
set devices [dict create]
lassign [subcircuit $schematic ota] ports top_body
foreach line $top_body {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]]} continue
    set block [string range [lindex $words 0] 1 end]
    set cell [lindex $words end]
    lassign [subcircuit $schematic $cell] pins body
    set map [dict create]
    foreach pin $pins net [lrange $words 1 end-1] {
        dict set map [string tolower $pin] [string tolower $net]
    }
    foreach device $body {
        set words [regexp -all -inline {\S+} $device]
        set model [lsearch -inline -glob $words sky130_fd_pr__*]
        set nets {}
        foreach net [lrange $words 1 [lsearch $words $model]-1] {
            set net [string tolower $net]
            if {[dict exists $map $net]} {
                lappend nets [dict get $map $net]
            } else {
                lappend nets $block.$net
            }
        }
        set key $block.[string range [lindex $words 0] 1 end]
        set mult [parameter $device mult [parameter $device m 1]]
        set w [parameter $device W]
        set record [dict create model [string range $model 14 end] nets $nets \
            w $w l [parameter $device L]]
        if {[string match *fet* $model]} {
            set nf [parameter $device nf]
            dict set record nf [expr {$nf * $mult}]
            dict set record w [expr {$w * $mult}]
        } elseif {$mult != 1} {
            error "$key has mult = $mult, but each resistor and capacitor is drawn as one device"
        }
        dict set devices $key $record
    }
}

# unit sequence of each group, split among the rows that hold its parts
proc sequence {pattern count members} {
    set order {}
    switch $pattern {
        alternate {
            for {set i 0} {$i < $count} {incr i} {
                lappend order {*}$members
            }
        }
        centroid {
            lassign $members a b
            for {set i 0} {$i < $count} {incr i} {
                lappend order {*}[expr {$i % 2 ? [list $b $a] : [list $a $b]}]
            }
        }
        sequence {set order $members}
        spread {
            set places {}
            foreach {key units} $members {
                for {set i 0} {$i < $units} {incr i} {
                    lappend places [list [expr {($i + 0.5) / $units}] $key]
                }
            }
            foreach place [lsort -real -index 0 $places] {lappend order [lindex $place 1]}
        }
        default {error "unknown pattern $pattern"}
    }
    return $order
}

# the units of a group in this row, whether dummies end it, and its side
proc group_order {group} {
    lassign $group pattern count members
    set order [sequence $pattern $count $members]
    set dummies 0
    set side split
    foreach option [lrange $group 3 end] {
        if {$option eq "dummies"} {
            set dummies 1
        } elseif {$option in {left right}} {
            set side $option
        } else {
            lassign [split $option /] index parts
            set size [expr {double([llength $order]) / $parts}]
            set first [expr {int(round(($index - 1) * $size))}]
            set last [expr {int(round($index * $size)) - 1}]
            set order [lrange $order $first $last]
        }
    }
    list $order $dummies $side
}

# Split each transistor into its units of whole fingers, spread as evenly as
# they go. A unit is never cut in width, since the kit bins its models by the
# finger's width and the layout must simulate as the schematic does.
set placed [dict create]
foreach row $rows {
    foreach group [lindex $row 1] {
        foreach key [lindex [group_order $group] 0] {
            dict incr placed $key
        }
    }
}
foreach bank $capacitors {
    foreach key [lindex $bank 2] {dict incr placed $key}
}
foreach key [dict keys $devices] {
    if {![dict exists $placed $key]} {
        error "$key has no place in the rows"
    }
}
set units [dict create]
dict for {key count} $placed {
    if {![dict exists $devices $key]} {
        error "$key is placed but not in the netlists"
    }
    set device [dict get $devices $key]
    dict with device {
        set list {}
        if {[string match *fet* $model]} {
            if {$nf < $count} {
                error "$key has $nf fingers for $count units"
            }
            for {set i 0} {$i < $count} {incr i} {
                set fingers [expr {($nf * ($i + 1)) / $count - ($nf * $i) / $count}]
                lappend list [list w [expr {double($w) / $nf}] l $l nf $fingers]
            }
            if {$nf % $count} {
                puts "warning: $key has $nf fingers in $count unequal units"
            }
        } elseif {$count > 1} {
            error "$key is placed $count times, but each resistor and capacitor is one device"
        } else {
            lappend list [list w $w l $l]
        }
    }
    dict set units $key $list
}

# Magic extracts a high poly resistor of 0.35, 0.69, 1.41, 2.85 or 5.73 um as
# that fixed-width device, and any other width as res_high_po. A res_high_po
# of the schematic at a fixed width is therefore drawn 0.01 um wider, so that
# it extracts under the schematic's model name, and a warning asks for the
# schematic to follow.
set fixed_widths {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73}
proc resistor_width {key model w} {
    global fixed_widths
    if {$model eq "res_high_po"} {
        foreach {suffix width} $fixed_widths {
            if {abs($w - $width) < 0.01} {
                set drawn [expr {$width + 0.01}]
                puts "warning: $key, a res_high_po of W = $w, is drawn at W = $drawn, which the schematic should give"
                return $drawn
            }
        }
        return $w
    }
    if {![regexp {^res_high_po_(\d)p(\d\d)$} $model -> whole fraction]} {
        error "$key is a $model, which the script does not draw"
    }
    return $whole.$fraction
}

# generator parameters of a unit; a resistor is a snake of legs
proc generator {model size} {
    dict with size {}
    if {[string match *fet* $model]} {
        set extra [list w $w l $l nf $nf guard 0 topc 0 botc 1]
    } elseif {[string match res_high_po* $model]} {
        set model res_high_po_[expr {$w < 0.69 ? "0p35" : "0p69"}]
        set extra [list w $w wmax $w l $leg nx $legs snake [expr {$legs > 1}] guard 0]
    } else {
        set extra [list w $w l $l]
    }
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] $extra]
    return [list sky130::sky130_fd_pr__$model $parameters]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc layer_box {layers area} {
    box values {*}$area
    select area $layers
    set found [select bbox]
    select clear
    return $found
}

# geometry of a generated cell in its own coordinates
set shapes [dict create]
proc measure {cell model} {
    global shapes
    if {[dict exists $shapes $cell]} {return [dict get $shapes $cell]}
    pushstack $cell
    select top cell
    set bounds [box values]
    lassign $bounds x1 y1 x2 y2
    set shape [dict create bounds $bounds]
    if {[string match *fet* $model]} {
        set gates [layer_box {nmos,pmos,nmoslvt,pmoslvt} $bounds]
        lassign $gates gx1 gy1 gx2 gy2
        dict set shape gates $gates
        dict set shape contacts [layer_box metal1 [list $gx1 $y1 $gx2 $gy1]]
    } elseif {[string match res* $model]} {
        set middle [expr {($y1 + $y2) / 2}]
        dict set shape top [layer_box xpc [list $x1 $middle $x2 $y2]]
        dict set shape bottom [layer_box xpc [list $x1 $y1 $x2 $middle]]
    } else {
        set strip [layer_box metal4 [list [expr {$x2 - [u 1.0]}] $y1 $x2 $y2]]
        dict set shape strip $strip
        dict set shape plate [layer_box metal4 [list $x1 $y1 [expr {[lindex $strip 0] - [u 0.2]}] $y2]]
    }
    popstack
    dict set shapes $cell $shape
    return $shape
}

proc shift {area dx dy} {
    lassign $area x1 y1 x2 y2
    list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

# model and length in microns of the one device that Magic extracts from a
# generated cell
proc extracted {name} {
    global probe
    select cell $name
    extract cell $probe
    select clear
    set file [open $probe.ext]
    set text [read $file]
    close $file
    file delete $probe.ext
    if {![regexp -line {^device rsubckt sky130_fd_pr__(\S+) .* l=(\d+) } $text -> model length]} {
        error "no resistor extracted from $name"
    }
    regexp -line "^parameters sky130_fd_pr__$model l=l\\+(\\d+)" $text -> extra
    list $model [expr {($length + $extra) / 200.0}]
}

# Generate one unit and work out where it goes: its lower left corner at x,
# a MOS unit's channel bottom on y, a resistor's middle on y. The unit is
# moved there once its row has its final place. Pins are {net side x y}.
set instance_count 0
proc generate {model size name} {
    global instance_count
    lassign [generator $model $size] gencell parameters
    # Magic refuses a cell on an exact copy of itself, so each starts apart
    incr instance_count
    box values [expr {$instance_count * 2}] 0 [expr {$instance_count * 2}] 0
    magic::gencell $gencell $name {*}$parameters
}

# Magic counts the bends of a snake by its own rule, so the legs are drawn,
# extracted and corrected until the extracted length is the schematic's. The
# leg is kept on a 10 nm grid, since the generator draws a leg that ends on
# an odd 5 nm step with about 0.8 um of extra length.
proc draw_resistor {key model size name} {
    global resistor_leg
    set length [dict get $size l]
    set legs [expr {max(1, 2 * int(round(($length / $resistor_leg - 1) / 2.0)) + 1)}]
    set leg [expr {round($length / $legs * 100.0) / 100.0}]
    set size [dict merge $size [list w [resistor_width $key $model [dict get $size w]] legs $legs]]
    for {set try 0} {$try < 6} {incr try} {
        generate $model [dict merge $size [list leg $leg]] $name
        lassign [extracted $name] found drawn
        if {$found ne $model} {
            error "$key extracts as $found, not as the schematic's $model"
        }
        if {abs($drawn - $length) < 0.0075 * $legs} {
            return $drawn
        }
        select cell $name
        delete
        set leg [expr {round(($leg + ($length - $drawn) / $legs) * 100.0) / 100.0}]
    }
    error "$key extracts at $drawn um, not at the schematic's $length um"
}

proc draw_unit {key model size nets name x y} {
    if {[string match res* $model]} {
        set drawn [draw_resistor $key $model $size $name]
        puts "$key: [dict get $size l] um drawn as $drawn um"
    } else {
        generate $model $size $name
    }
    set shape [measure [instance list celldef $name] $model]
    lassign [dict get $shape bounds] x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set pins {}
    set straps {}
    if {[string match *fet* $model]} {
        lassign [dict get $shape gates] gx1 gy1 gx2 gy2
        set dy [expr {$y - $gy1}]
        # fingers alternate drain and source from the left
        lassign $nets drain gate source
        set fingers [dict get $size nf]
        set pitch [expr {($gx2 - $gx1 + [u 0.29]) / $fingers}]
        for {set i 0} {$i <= $fingers} {incr i} {
            set sx [expr {$gx1 - [u 0.145] + $i * $pitch + $dx}]
            lappend pins [list [expr {$i % 2 ? $source : $drain}] top $sx [expr {$gy2 + $dy}]]
        }
        set strap [shift [dict get $shape contacts] $dx $dy]
        lappend straps [list metal1 $strap]
        set middle [expr {$gx1 + $dx + ($fingers / 2) * $pitch + $pitch / 2 - [u 0.145]}]
        lappend pins [list $gate bottom $middle [lindex $strap 1]]
    } elseif {[string match res* $model]} {
        # a snake's end contacts reach only local interconnect, so each gets
        # its own contacts to metal1
        set dy [expr {$y - ($y1 + $y2) / 2}]
        foreach end {top bottom} net [lreverse $nets] {
            lassign [shift [dict get $shape $end] $dx $dy] cx1 cy1 cx2 cy2
            set middle [expr {($cx1 + $cx2) / 2}]
            set half [expr {max(17, ($cx2 - $cx1 - 40) / 2)}]
            set cut [list [expr {$middle - $half}] [expr {$cy1 + 20}] [expr {$middle + $half}] [expr {$cy2 - 20}]]
            set pad [grow $cut 12]
            lappend straps [list mcon $cut] [list metal1 $pad]
            lappend pins [list $net $end $middle [lindex $pad [expr {$end eq "top" ? 3 : 1}]]]
        }
    } else {
        set dy [expr {$y - $y1}]
        lappend pins [list [lindex $nets 0] plate {*}[shift [dict get $shape plate] $dx $dy]]
        lappend pins [list [lindex $nets 1] strip {*}[shift [dict get $shape strip] $dx $dy]]
    }
    set bounds [shift [list $x1 $y1 $x2 $y2] $dx $dy]
    return [dict create instances [list [list $name {*}[lrange $bounds 0 1]]] \
        bounds $bounds pins $pins straps $straps]
}

proc union {a b} {
    if {$a eq ""} {return $b}
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]
}

proc grow {area amount} {
    lassign $area x1 y1 x2 y2
    list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]
}

proc merge {row unit} {
    dict lappend row instances {*}[dict get $unit instances]
    dict lappend row pins {*}[dict get $unit pins]
    dict lappend row straps {*}[dict get $unit straps]
    dict set row bounds [union [dict get $row bounds] [dict get $unit bounds]]
    return $row
}

# key, model, size, nets and instance name of the next unit of a device
set next [dict create]
proc unit_of {key} {
    global devices units next
    set index [expr {[dict exists $next $key] ? [dict get $next $key] : 0}]
    dict set next $key [expr {$index + 1}]
    set device [dict get $devices $key]
    set model [dict get $device model]
    set nets [dict get $device nets]
    if {[string match *fet* $model]} {
        set nets [lrange $nets 0 2]
    } elseif {[string match res* $model]} {
        set nets [lrange $nets 0 1]
    }
    list $key $model [lindex [dict get $units $key] $index] $nets [string map {. _} $key]_$index
}

# devices, row by row, each row on its own axis for now
set drawn {}
set dummy_count 0
foreach row $rows {
    lassign $row kind groups
    set record [dict create kind $kind instances {} pins {} straps {} bounds {}]
    set x 0
    set y 0
    foreach group $groups {
        lassign [group_order $group] order dummies side
        set list {}
        foreach key $order {
            set unit [unit_of $key]
            set model [lindex $unit 1]
            if {[string match *fet* $model] && ![string match [string index $kind 0]fet* $model]} {
                error "$key, a $model, stands in a row of kind $kind"
            }
            lappend list $unit
        }
        # a dummy is one finger of its neighbour, tied to the rail
        if {$dummies} {
            set rail [expr {$kind eq "pmos" ? "vdd" : "vss"}]
            set rail [list $rail $rail $rail]
            foreach end {0 end} {
                lassign [lindex $list $end] key model size
                incr dummy_count
                set dummy [list dummy$dummy_count $model [dict replace $size nf 1] $rail dummy$dummy_count]
                set list [expr {$end eq "0" ? [linsert $list 0 $dummy] : [linsert $list end $dummy]}]
            }
        }
        # the first group is the centre, each later one is split about it
        if {![info exists layout]} {
            set layout [list $list]
            set centre 0
        } else {
            switch $side {
                left {set half [llength $list]}
                right {set half 0}
                default {
                    if {[llength $list] % 2} {
                        error "group {$group} has an odd count of units and cannot mirror about the axis"
                    }
                    set half [expr {[llength $list] / 2}]
                }
            }
            set layout [list [lrange $list 0 $half-1] {*}$layout [lrange $list $half end]]
            incr centre
        }
    }
    foreach segment $layout index [lsearch -all $layout *] {
        if {$segment eq ""} continue
        set bounds {}
        foreach item $segment {
            set unit [draw_unit {*}$item $x $y]
            set record [merge $record $unit]
            set bounds [union $bounds [dict get $unit bounds]]
            set x [expr {[lindex [dict get $unit bounds] 2] + $gap}]
        }
        if {$index == $centre} {dict set record axis [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2}]}
        set x [expr {$x + [u 1.5]}]
    }
    unset layout
    lappend drawn $record
}

# each bank's capacitors side by side, their routes reserved above and below
set banks {}
foreach bank $capacitors {
    lassign $bank row side members
    set record [dict create kind capacitors row $row side $side members $members \
        instances {} pins {} straps {} bounds {}]
    set x 0
    foreach key $members {
        set unit [draw_unit {*}[unit_of $key] $x 0]
        set record [merge $record $unit]
        set x [expr {[lindex [dict get $unit bounds] 2] + $capacitor_gap}]
    }
    set count [llength $members]
    lassign [dict get $record bounds] x1 y1 x2 y2
    dict set record band [list $x1 [expr {$y1 - ($count - 1) * $capacitor_route - [u 0.5]}] \
        $x2 [expr {$y2 + $count * $capacitor_route + [u 0.5]}]]
    lappend banks $record
}

# rows on the axis of their centre groups
set outers {}
set shifts {}
set left 0
set right 0
foreach record $drawn {
    set clearance [expr {[dict get $record kind] eq "resistors" ? $resistor_clearance : $ring_clearance}]
    set outer [grow [dict get $record bounds] [expr {$clearance + $tap_width}]]
    set shift [expr {-[dict get $record axis]}]
    lappend outers $outer
    lappend shifts $shift
    set left [expr {min($left, [lindex $outer 0] + $shift)}]
    set right [expr {max($right, [lindex $outer 2] + $shift)}]
    puts "row [expr {[llength $outers] - 1}]: [expr {([lindex $outer 0] + $shift) / 200.0}] to [expr {([lindex $outer 2] + $shift) / 200.0}] um"
}

# pins of each channel: the top pins of the row below, then the bottom pins
# of the row above
set channels {}
for {set i 0} {$i <= [llength $drawn]} {incr i} {
    set below {}
    set above {}
    if {$i > 0} {
        foreach pin [dict get [lindex $drawn $i-1] pins] {
            if {[lindex $pin 1] eq "top"} {
                lappend below [lreplace $pin 2 2 [expr {[lindex $pin 2] + [lindex $shifts $i-1]}]]
            }
        }
    }
    if {$i < [llength $drawn]} {
        foreach pin [dict get [lindex $drawn $i] pins] {
            if {[lindex $pin 1] eq "bottom"} {
                lappend above [lreplace $pin 2 2 [expr {[lindex $pin 2] + [lindex $shifts $i]}]]
            }
        }
    }
    lappend channels [list $below $above]
}

# A net reached from more than one side of a channel, a capacitor, a ring or
# a port gets a trunk of metal3 right of the rows.
set reach [dict create]
set side 0
foreach channel $channels {
    foreach group $channel {
        incr side
        foreach pin $group {dict set reach [lindex $pin 0] $side 1}
    }
}
foreach bank $banks {
    foreach pin [dict get $bank pins] {
        dict set reach [lindex $pin 0] [incr side] 1
    }
}
set trunks [dict create]
set trunk_x [expr {$right + [u 3.0]}]
foreach net [list vss vdd {*}[lmap port $ports {string tolower $port}] {*}[dict keys $reach]] {
    if {[dict exists $trunks $net]} continue
    if {$net ni {vss vdd} && [string toupper $net] ni $ports && [dict size [dict get $reach $net]] < 2} continue
    set width [expr {$net in {vss vdd} ? $power_width : $trunk_width}]
    dict set trunks $net [list [expr {$trunk_x + $width / 2}] $width]
    set trunk_x [expr {$trunk_x + $width + $trunk_pitch - $trunk_width}]
}

# tracks of one side of a channel by the left edge rule
proc tracks {group} {
    global trunks
    set spans [dict create]
    foreach pin $group {
        lassign $pin net side x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set ends {}
    set assigned {}
    foreach item [lsort -integer -index 1 [lmap {net span} $spans {list $net {*}$span}]] {
        lassign $item net low high
        set low [expr {$low - [u 0.3]}]
        if {[dict exists $trunks $net]} {set high [lindex [dict get $trunks $net] 0]}
        set high [expr {$high + [u 0.3]}]
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + [u 0.6] > $low} {incr track}
        if {$track == [llength $ends]} {lappend ends $high} else {lset ends $track $high}
        lappend assigned [list $net $track $low $high]
    }
    list [llength $ends] $assigned
}

# stack the rows and channels
set y 0
set offsets {}
set channel_tracks {}
foreach channel $channels index [lsearch -all $channels *] {
    lassign [tracks [lindex $channel 0]] lower_count lower
    lassign [tracks [lindex $channel 1]] upper_count upper
    if {$index > 0} {
        set y [expr {[lindex $outers $index-1 3] + [lindex $offsets end] + $channel_margin}]
    }
    set first [expr {$y + $track_width / 2}]
    lappend channel_tracks [list $lower $first $upper [expr {$first + $lower_count * $track_pitch}]]
    set y [expr {$first + ($lower_count + $upper_count) * $track_pitch - $track_pitch + $track_width / 2 + $channel_margin}]
    if {$index < [llength $drawn]} {
        lappend offsets [expr {$y - [lindex $outers $index 1]}]
    }
}

# Each bank stands from the bottom of its row up. Every row and channel track
# in its band must end short of it, and bands must not share a height, since
# the plate routes cross the rows to the trunks.
set edges {}
foreach bank $banks index [lsearch -all $banks *] {
    lassign [dict get $bank band] x1 y1 x2 y2
    set row [dict get $bank row]
    set dy [expr {[lindex $outers $row 1] + [lindex $offsets $row] - $y1}]
    set low [expr {$y1 + $dy}]
    set high [expr {$y2 + $dy}]
    set extents {}
    foreach outer $outers dx $shifts oy $offsets {
        if {[lindex $outer 3] + $oy > $low && [lindex $outer 1] + $oy < $high} {
            lappend extents [list [expr {[lindex $outer 0] + $dx}] [expr {[lindex $outer 2] + $dx}]]
        }
    }
    foreach channel $channel_tracks {
        foreach {assigned base} $channel {
            foreach item $assigned {
                lassign $item net track start end
                set ty [expr {$base + $track * $track_pitch}]
                if {$ty + $track_width > $low && $ty - $track_width < $high} {
                    lappend extents [list $start $end]
                }
            }
        }
    }
    set clearance [u 1.0]
    if {[dict get $bank side] eq "left"} {
        set limit [expr {$left + $x2 - $x1}]
        foreach extent $extents {set limit [expr {min($limit, [lindex $extent 0] - $clearance)}]}
        set dx [expr {$limit - $x2}]
    } else {
        set dx [expr {$right - $x2}]
        foreach extent $extents {
            if {[lindex $extent 1] + $clearance > $x1 + $dx} {
                error "the bank of [dict get $bank members] does not fit right of row $row"
            }
        }
    }
    foreach other $edges {
        if {[lindex $other 0] < $high && [lindex $other 1] > $low} {
            error "two capacitor banks share a height, so their routes would cross"
        }
    }
    lappend edges [list $low $high]
    dict set bank dx $dx
    dict set bank dy $dy
    lset banks $index $bank
}

# via stacks centred on a point
proc via1 {x y} {
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    rect metal1 [expr {$x - 36}] [expr {$y - 26}] [expr {$x + 36}] [expr {$y + 26}]
    rect metal2 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    rect metal2 [expr {$x - 28}] [expr {$y - 38}] [expr {$x + 28}] [expr {$y + 38}]
    rect metal3 [expr {$x - 38}] [expr {$y - 33}] [expr {$x + 38}] [expr {$y + 33}]
}
proc via3 {x y} {
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect metal4 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    rect metal3 [expr {$x - 42}] [expr {$y - 32}] [expr {$x + 42}] [expr {$y + 32}]
}

set trunk_ends [dict create]
proc reach_trunk {net y} {
    global trunk_ends
    dict lappend trunk_ends $net $y
}

# devices to their places and their gate straps
foreach record [list {*}$drawn {*}$banks] \
    dx [list {*}$shifts {*}[lmap bank $banks {dict get $bank dx}]] \
    dy [list {*}$offsets {*}[lmap bank $banks {dict get $bank dy}]] {
    foreach instance [dict get $record instances] {
        lassign $instance name x y
        select cell $name
        move to [expr {$x + $dx}] [expr {$y + $dy}]
    }
    select clear
    foreach strap [dict get $record straps] {
        lassign $strap layer area
        rect $layer {*}[shift $area $dx $dy]
    }
}

# channels: a track of metal2 for each net, stubs of metal1 from the pins
foreach channel $channels placed $channel_tracks index [lsearch -all $channels *] {
    lassign $placed lower lower_y upper upper_y
    foreach group $channel assigned [list $lower $upper] base [list $lower_y $upper_y] row [list [expr {$index - 1}] $index] {
        foreach item $assigned {
            lassign $item net track low high
            set ty [expr {$base + $track * $track_pitch}]
            rect metal2 $low [expr {$ty - $track_width / 2}] $high [expr {$ty + $track_width / 2}]
            if {[dict exists $trunks $net]} {
                via2 [lindex [dict get $trunks $net] 0] $ty
                reach_trunk $net $ty
            }
            foreach pin $group {
                lassign $pin pin_net side x py
                if {$pin_net ne $net} continue
                set py [expr {$py + [lindex $offsets $row]}]
                set half [expr {$stub_width / 2}]
                if {$side eq "top"} {
                    rect metal1 [expr {$x - $half}] [expr {$py - 20}] [expr {$x + $half}] $ty
                } else {
                    rect metal1 [expr {$x - $half}] [expr {$py + 20}] [expr {$x + $half}] $ty
                }
                via1 $x $ty
            }
        }
    }
}

# Capacitor plates to their trunks in metal4. Counted from the right, each
# plate route runs one step higher above the bank, and each strip route but
# the first one step lower below it, so no route crosses another capacitor.
foreach bank $banks {
    set pins [dict get $bank pins]
    set count [expr {[llength $pins] / 2}]
    foreach pin $pins index [lsearch -all $pins *] {
        lassign $pin net side x1 y1 x2 y2
        lassign [shift [list $x1 $y1 $x2 $y2] [dict get $bank dx] [dict get $bank dy]] x1 y1 x2 y2
        set tx [lindex [dict get $trunks $net] 0]
        set step [expr {$count - 1 - $index / 2}]
        set mx [expr {($x1 + $x2) / 2}]
        if {$side eq "plate"} {
            set ry [expr {$y2 + ($step + 1) * $capacitor_route}]
            rect metal4 [expr {$mx - [u 0.5]}] [expr {$y2 - [u 0.5]}] [expr {$mx + [u 0.5]}] [expr {$ry + [u 0.5]}]
            rect metal4 $mx [expr {$ry - [u 0.5]}] [expr {$tx + 33}] [expr {$ry + [u 0.5]}]
        } elseif {$step == 0} {
            set ry [expr {($y1 + $y2) / 2}]
            rect metal4 [expr {$x2 - [u 0.2]}] [expr {$ry - [u 0.5]}] [expr {$tx + 33}] [expr {$ry + [u 0.5]}]
        } else {
            set ry [expr {$y1 - $step * $capacitor_route}]
            rect metal4 [expr {$mx - [u 0.5]}] [expr {$ry - [u 0.5]}] [expr {$mx + [u 0.5]}] [expr {$y1 + [u 0.5]}]
            rect metal4 $mx [expr {$ry - [u 0.5]}] [expr {$tx + 33}] [expr {$ry + [u 0.5]}]
        }
        via3 $tx $ry
        reach_trunk $net $ry
    }
}

# Guard rings: substrate taps around the NMOS and resistor rows, n-well taps
# around the PMOS rows, each tied to its rail's trunk through metal2.
set well {}
foreach record $drawn outer $outers dx $shifts dy $offsets {
    lassign [shift $outer $dx $dy] x1 y1 x2 y2
    if {[dict get $record kind] eq "pmos"} {
        set tap nsd
        set contact nsc
        set rail vdd
        set well [union $well [grow [list $x1 $y1 $x2 $y2] [u 0.5]]]
    } else {
        set tap psd
        set contact psc
        set rail vss
    }
    set inner [grow [list $x1 $y1 $x2 $y2] [expr {-$tap_width}]]
    set middle [grow [list $x1 $y1 $x2 $y2] [expr {-$tap_width / 2}]]
    lassign $inner ix1 iy1 ix2 iy2
    lassign $middle mx1 my1 mx2 my2
    foreach {layer half} [list $tap [expr {$tap_width / 2}] li 33 $contact 17] {
        rect $layer [expr {$mx1 - $half}] [expr {$my1 - $half}] [expr {$mx2 + $half}] [expr {$my1 + $half}]
        rect $layer [expr {$mx1 - $half}] [expr {$my2 - $half}] [expr {$mx2 + $half}] [expr {$my2 + $half}]
        rect $layer [expr {$mx1 - $half}] [expr {$my1 - $half}] [expr {$mx1 + $half}] [expr {$my2 + $half}]
        rect $layer [expr {$mx2 - $half}] [expr {$my1 - $half}] [expr {$mx2 + $half}] [expr {$my2 + $half}]
    }
    rect mcon [expr {$mx2 - 17}] [expr {$my1 + [u 0.3]}] [expr {$mx2 + 17}] [expr {$my2 - [u 0.3]}]
    rect metal1 [expr {$mx2 - 29}] [expr {$my1 + [u 0.3] - 12}] [expr {$mx2 + 29}] [expr {$my2 - [u 0.3] + 12}]
    set ry [expr {($my1 + $my2) / 2}]
    via1 $mx2 $ry
    set tx [lindex [dict get $trunks $rail] 0]
    rect metal2 $mx2 [expr {$ry - $track_width / 2}] $tx [expr {$ry + $track_width / 2}]
    via2 $tx $ry
    reach_trunk $rail $ry
}
if {$well ne ""} {rect nwell {*}$well}

# trunks, with the ports labelled at their top ends
dict for {net ys} $trunk_ends {
    lassign [dict get $trunks $net] x width
    set low [expr {[tcl::mathfunc::min {*}$ys] - [u 0.4]}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + [u 0.4]}]
    rect metal3 [expr {$x - $width / 2}] $low [expr {$x + $width / 2}] $high
    set port [lsearch -inline -exact $ports [string toupper $net]]
    if {$port ne ""} {
        box values [expr {$x - $width / 2}] [expr {$high - [u 0.5]}] [expr {$x + $width / 2}] $high
        label $port n metal3
        port make
    }
}
foreach port $ports {
    if {![dict exists $trunk_ends [string tolower $port]]} {error "port $port reaches no device"}
}

select top cell
puts "ota: [expr {[box width] / 200.0}] um by [expr {[box height] / 200.0}] um"
gds write $output
quit -noprompt
