set output build/layout/ota.gds
set schematic build/ota/ota.spice
set probe build/layout/resistor_probe

drc off
load ota
units internal
snap internal

# The cell is two mirror images about a vertical axis at x = 0. Each row is
# {kind centre group ...} from the bottom. The centre group straddles the
# axis and reads the same from both ends once each unit is replaced by its
# twin; it may be empty. Every later group is the left half of the row only,
# written as drawn and placed further out than the groups before it, and the
# right half is its mirror image, each unit replaced by its twin and flipped.
# A group is {pattern count members ?dummies? ?part/parts?}: alternate repeats
# the members in turn, centroid lays two members out as ABBA, sequence takes
# the members as written and spread interleaves {member units ...} evenly.
# count is the units of each member, and part/parts keeps that share of them
# for a group that spans rows. A device's fingers (nf times mult) are shared
# evenly among its units.
set rows {
    {resistors {sequence - {core.R1}}
        {sequence - {adaptive.R1}}}
    {resistors {sequence - {core.R2}}
        {sequence - {cmfb.R2}}}
    {resistors {sequence - {cmfb.R4}}}
    {resistors {sequence - {cmfb.R3}}}
    {nmos {sequence - {core.M5 core.M5 adaptive.M19 core.M5 core.M5 core.M29 core.M5 core.M5
            core.M5 adaptive.M19 core.M6 core.M6 core.M6 core.M29 core.M6 core.M6
            adaptive.M19 core.M6 core.M6} dummies}}
    {nmos {sequence - {core.M5 adaptive.M19 core.M5 core.M5 core.M5 core.M5 core.M5 core.M29
            core.M6 core.M6 core.M6 core.M6 core.M6 adaptive.M19 core.M6} dummies}}
    {nmos {sequence - {core.M3 core.M17 core.M4} dummies}
        {sequence - {cmfb.M19} dummies}}
    {nmos {sequence - {core.M23}}
        {sequence - {adaptive.M8 adaptive.M8 adaptive.M9 adaptive.M8 adaptive.M8
            adaptive.M8 adaptive.M8 adaptive.M9 adaptive.M8 adaptive.M8} dummies}}
    {nmos {sequence - {core.M20}}
        {alternate 30 {core.M16} dummies 1/4}
        {sequence - {core.M14} dummies}
        {sequence - {cmfb.M8 cmfb.M7} dummies}}
    {nmos {sequence - {adaptive.M7}}
        {alternate 30 {core.M16} dummies 2/4}
        {sequence - {core.M14} dummies}
        {sequence - {cmfb.M14} dummies}}
    {nmos {} {alternate 30 {core.M16} dummies 3/4}}
    {nmos {} {alternate 30 {core.M16} dummies 4/4}}
    {nmos {}
        {sequence - {core.M1 core.M1 core.M1 core.M1} dummies}
        {sequence - {core.M30}}
        {sequence - {adaptive.M6 adaptive.M6 adaptive.M5 adaptive.M5 adaptive.M6 adaptive.M6} dummies}
        {sequence - {cmfb.M6 cmfb.M5 cmfb.M5B cmfb.M6B} dummies}
        {sequence - {adaptive.M21}}}
    {pmos {sequence - {core.M10 core.M10 core.M10 core.M10 core.M10 cmfb.M9
            core.M9 core.M9 core.M9 core.M9 core.M9} dummies}
        {sequence - {core.M12 core.M12} dummies}
        {sequence - {core.M19}}
        {sequence - {cmfb.M16 cmfb.M18} dummies}}
    {pmos {sequence - {core.M18}}
        {alternate 26 {core.M8} dummies 1/3}}
    {pmos {sequence - {core.M22}}
        {alternate 26 {core.M8} dummies 2/3}}
    {pmos {} {alternate 26 {core.M8} dummies 3/3}}
    {pmos {sequence - {core.M24 core.M24 core.M24 core.M24 core.M24 core.M24 core.M24
            core.M24 core.M24 core.M28 core.M28 core.M25 core.M25 core.M25 core.M25
            core.M25 core.M25 core.M25 core.M25 core.M25} dummies}}
    {pmos {sequence - {core.M21}}}
    {pmos {sequence - {cmfb.MD1 cmfb.MX cmfb.MD2} dummies}}
    {pmos {sequence - {cmfb.M21}}}
    {pmos {sequence - {cmfb.M13}}}
    {pmos {sequence - {adaptive.M3 adaptive.M2 adaptive.M4 adaptive.M2 adaptive.M3
            adaptive.M3 adaptive.M3 adaptive.M2 adaptive.M4 adaptive.M2 adaptive.M3} dummies}}
}

# Twins, each device of the left half with its mirror image on the right.
# Their nets give the twin of every net of one half; a net that no pair
# changes is shared by both halves.
set twins {
    core.M1 core.M2 core.M3 core.M4 core.M5 core.M6 core.M8 core.M7
    core.M10 core.M9 core.M12 core.M11 core.M14 core.M13 core.M16 core.M15
    core.M24 core.M25 core.M30 core.M31
    adaptive.M5 adaptive.M14 adaptive.M6 adaptive.M15 adaptive.M8 adaptive.M17
    adaptive.M21 adaptive.M22 adaptive.R1 adaptive.R2
    cmfb.M5 cmfb.M1 cmfb.M5B cmfb.M1B cmfb.M6 cmfb.M2 cmfb.M6B cmfb.M2B
    cmfb.M7 cmfb.M3 cmfb.M8 cmfb.M4 cmfb.R2 cmfb.R1 cmfb.C2 cmfb.C1
}

# shared devices of equal size that face each other across the axis
set pairs {
    core.M19 cmfb.M10 cmfb.MD1 cmfb.MD2 cmfb.M16 cmfb.M17 cmfb.M18 cmfb.M22
    cmfb.M19 cmfb.M20 cmfb.M14 cmfb.M15 cmfb.C3 cmfb.C4
}

# The capacitors of the left half side by side below the rows, from the axis
# outward; the right half holds their twins.
set capacitors {cmfb.C3 cmfb.C2}

# length in um that a resistor's snake legs come near
set resistor_leg 27.0

# drawing rules in internal units of 5 nm
proc u {microns} {expr {int(round($microns * 200.0))}}
set gap [u 0.6]
set group_gap [u 1.5]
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

# twin of each device and of each net; a device or net absent is its own
set device_twin [dict create]
foreach {left right} [concat $twins $pairs] {
    foreach key [list $left $right] {
        if {![dict exists $devices $key]} {error "$key is a twin but not in the netlists"}
        if {[dict exists $device_twin $key]} {error "$key is given two twins"}
    }
    dict set device_twin $left $right
    dict set device_twin $right $left
}
proc twin_of {key} {
    global device_twin
    expr {[dict exists $device_twin $key] ? [dict get $device_twin $key] : $key}
}
set net_twin [dict create]
set left_nets [dict create]
foreach {left right} $twins {
    foreach a [dict get $devices $left nets] b [dict get $devices $right nets] {
        foreach {from to} [list $a $b $b $a] {
            if {[dict exists $net_twin $from] && [dict get $net_twin $from] ne $to} {
                error "$left and $right make $from the twin of both [dict get $net_twin $from] and $to"
            }
            dict set net_twin $from $to
        }
        if {$a ne $b} {dict set left_nets $a 1}
    }
}
foreach {left right} $twins {
    foreach b [dict get $devices $right nets] {dict unset left_nets $b}
}
proc net_twin {net} {
    global net_twin
    expr {[dict exists $net_twin $net] ? [dict get $net_twin $net] : $net}
}
foreach {left right} $pairs {
    foreach key [list $left $right] {
        foreach net [dict get $devices $key nets] {
            if {[net_twin $net] ne $net} {error "$key, one of a shared pair, has $net of one half"}
        }
    }
}
# Twins of unequal size still draw, so that a slip in a schematic reaches the
# benches, but the halves no longer mirror.
foreach {left right} [concat $twins $pairs] {
    foreach field {model w l} {
        if {[dict get $devices $left $field] ne [dict get $devices $right $field]} {
            puts "warning: $left and $right differ in $field, so the halves do not mirror"
        }
    }
}

# unit sequence of a group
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

# the units of a group in this row and whether dummies end it
proc group_order {group} {
    if {$group eq ""} {return {{} 0}}
    lassign $group pattern count members
    set order [sequence $pattern $count $members]
    set dummies 0
    foreach option [lrange $group 3 end] {
        if {$option eq "dummies"} {
            set dummies 1
        } else {
            lassign [split $option /] index parts
            set size [expr {double([llength $order]) / $parts}]
            set first [expr {int(round(($index - 1) * $size))}]
            set last [expr {int(round($index * $size)) - 1}]
            set order [lrange $order $first $last]
        }
    }
    list $order $dummies
}

# each centre group must be its own mirror image
foreach row $rows {
    set order [lindex [group_order [lindex $row 1]] 0]
    set count [llength $order]
    for {set i 0} {$i < $count} {incr i} {
        if {[twin_of [lindex $order $i]] ne [lindex $order end-$i]} {
            error "the centre group {$order} is not its own mirror image"
        }
    }
}

# Split each transistor into its units of whole fingers, spread as evenly as
# they go. A unit is never cut in width, since the kit bins its models by the
# finger's width and the layout must simulate as the schematic does.
set placed [dict create]
foreach row $rows {
    lassign [group_order [lindex $row 1]] order
    foreach key $order {dict incr placed $key}
    foreach group [lrange $row 2 end] {
        foreach key [lindex [group_order $group] 0] {
            dict incr placed $key
            dict incr placed [twin_of $key]
        }
    }
}
foreach key $capacitors {
    dict incr placed $key
    dict incr placed [twin_of $key]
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
        # a snake of an even count of legs has both ends at the bottom
        set middle [expr {($x1 + $x2) / 2}]
        dict set shape ends [list [layer_box xpc [list $x1 $y1 $middle $y2]] \
            [layer_box xpc [list $middle $y1 $x2 $y2]]]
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
# an odd 5 nm step with about 0.8 um of extra length. A resistor on the axis
# takes an even count of legs, so that its two ends mirror each other.
proc draw_resistor {key model size name even} {
    global resistor_leg
    set length [dict get $size l]
    if {$even} {
        set legs [expr {max(2, 2 * int(round($length / $resistor_leg / 2.0)))}]
    } else {
        set legs [expr {max(1, 2 * int(round(($length / $resistor_leg - 1) / 2.0)) + 1)}]
    }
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

# Generate a unit and measure it. The unit is moved to its place once its
# row has its final height.
proc make_unit {key model size nets name {even 0}} {
    if {[string match res* $model]} {
        set drawn [draw_resistor $key $model $size $name $even]
        puts "$key: [dict get $size l] um drawn as $drawn um"
    } else {
        generate $model $size $name
    }
    set shape [measure [instance list celldef $name] $model]
    lassign [dict get $shape bounds] x1 y1 x2 y2
    dict create key $key model $model size $size nets $nets name $name shape $shape width [expr {$x2 - $x1}]
}

# A unit with its lower left corner at x, a MOS unit's channel bottom on y, a
# resistor's middle on y, and flipped left to right if asked. Pins are
# {net side x y}.
proc place_unit {unit x y flip} {

    dict with unit {}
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
        # the gate strap runs the width of the unit, so its pin sits in the
        # middle, on the axis for a unit that straddles it
        set strap [shift [dict get $shape contacts] $dx $dy]
        lappend straps [list metal1 $strap]
        lappend pins [list $gate bottom [expr {($x1 + $x2) / 2 + $dx}] [lindex $strap 1]]
    } elseif {[string match res* $model]} {
        # a snake's end contacts reach only local interconnect, so each gets
        # its own contacts to metal1
        set dy [expr {$y - ($y1 + $y2) / 2}]
        foreach end [dict get $shape ends] net $nets {
            lassign [shift $end $dx $dy] cx1 cy1 cx2 cy2
            set middle [expr {($cx1 + $cx2) / 2}]
            set half [expr {max(17, ($cx2 - $cx1 - 40) / 2)}]
            set cut [list [expr {$middle - $half}] [expr {$cy1 + 20}] [expr {$middle + $half}] [expr {$cy2 - 20}]]
            set pad [grow $cut 12]
            set side [expr {$cy1 + $cy2 > 2 * $y ? "top" : "bottom"}]
            lappend straps [list mcon $cut] [list metal1 $pad]
            lappend pins [list $net $side $middle [lindex $pad [expr {$side eq "top" ? 3 : 1}]]]
        }
    } else {
        set dy [expr {$y - $y1}]
        lappend pins [list [lindex $nets 0] plate {*}[shift [dict get $shape plate] $dx $dy]]
        lappend pins [list [lindex $nets 1] strip {*}[shift [dict get $shape strip] $dx $dy]]
    }
    set bounds [shift [list $x1 $y1 $x2 $y2] $dx $dy]
    if {$flip} {
        # mirror every point about the middle of the unit
        set sum [expr {[lindex $bounds 0] + [lindex $bounds 2]}]
        set pins [lmap pin $pins {
            if {[llength $pin] == 4} {
                lreplace $pin 2 2 [expr {$sum - [lindex $pin 2]}]
            } else {
                lassign $pin net side px1 py1 px2 py2
                list $net $side [expr {$sum - $px2}] $py1 [expr {$sum - $px1}] $py2
            }
        }]
        set straps [lmap strap $straps {
            lassign $strap layer area
            lassign $area sx1 sy1 sx2 sy2
            list $layer [list [expr {$sum - $sx2}] $sy1 [expr {$sum - $sx1}] $sy2]
        }]
    }
    return [dict create instances [list [list $name {*}[lrange $bounds 0 1] $flip]] \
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

# side of the cell that holds each net of a twin pair first
set home [dict create]
foreach {left right} $twins {
    foreach a [dict get $devices $left nets] b [dict get $devices $right nets] {
        if {$a eq $b} continue
        if {![dict exists $home $a]} {dict set home $a left}
        if {![dict exists $home $b]} {dict set home $b right}
    }
}

# a dummy is one finger of its neighbour, tied to the rail
set dummy_count 0
proc dummy {unit kind} {
    global dummy_count
    lassign $unit key model size
    set rail [expr {$kind eq "pmos" ? "vdd" : "vss"}]
    incr dummy_count
    list dummy$dummy_count $model [dict replace $size nf 1] [list $rail $rail $rail] dummy$dummy_count
}

proc group_units {group kind} {
    lassign [group_order $group] order dummies
    set list {}
    foreach key $order {
        set unit [unit_of $key]
        set model [lindex $unit 1]
        if {[string match *fet* $model] && ![string match [string index $kind 0]fet* $model]} {
            error "$key, a $model, stands in a row of kind $kind"
        }
        lappend list $unit
    }
    if {$dummies && [llength $list]} {
        set list [list [dummy [lindex $list 0] $kind] {*}$list [dummy [lindex $list end] $kind]]
    }
    return $list
}

# the mirror image of a left group, as drawn from left to right
proc mirror_units {list kind} {
    set mirror {}
    foreach unit $list {
        if {[string match dummy* [lindex $unit 0]]} {
            lappend mirror [dummy $unit $kind]
        } else {
            lappend mirror [unit_of [twin_of [lindex $unit 0]]]
        }
    }
    lreverse $mirror
}

# Devices, row by row, each on the axis. The left half is laid out from the
# axis outward and the right half is its reflection, so that the two halves
# are mirror images to the internal unit.
set drawn {}
foreach row $rows {
    set kind [lindex $row 0]
    set record [dict create kind $kind instances {} pins {} straps {} bounds {}]
    set centre [group_units [lindex $row 1] $kind]
    set count [llength $centre]
    set made {}
    foreach unit $centre index [lsearch -all $centre *] {
        lassign $unit key model size nets name
        # a resistor on the axis puts its net of the left half on the left
        set on_axis [expr {$count % 2 && $index == $count / 2}]
        if {$on_axis && [string match res* $model]} {
            lassign $nets a b
            if {[dict exists $home $b] && [dict get $home $b] eq "left"} {
                set nets [list $b $a]
            }
        }
        lappend made [make_unit $key $model $size $nets $name $on_axis]
    }
    set edge [expr {-$gap / 2}]
    if {$count % 2} {
        set middle [lindex $made [expr {$count / 2}]]
        set x1 [expr {-[dict get $middle width] / 2}]
        # its pins are marked, since a shared net on them crosses the axis
        set unit [place_unit $middle $x1 0 0]
        dict set unit pins [lmap pin [dict get $unit pins] {linsert $pin end axis}]
        set record [merge $record $unit]
        set edge [expr {$x1 - $gap}]
    }
    # both halves from the axis outward, a group's units as the next ones
    set left_order [lreverse [lrange $made 0 [expr {$count / 2 - 1}]]]
    set right_order [lrange $made [expr {($count + 1) / 2}] end]
    foreach group [lrange $row 2 end] {
        set list [group_units $group $kind]
        set mirror [mirror_units $list $kind]
        lappend left_order group
        lappend right_order group
        foreach unit [lreverse $list] {lappend left_order [make_unit {*}$unit]}
        foreach unit $mirror {lappend right_order [make_unit {*}$unit]}
    }
    foreach unit $left_order mirror $right_order {
        if {$unit eq "group"} {
            if {$count || $edge < -$gap} {set edge [expr {$edge + $gap - $group_gap}]}
            continue
        }
        set x1 [expr {$edge - [dict get $unit width]}]
        set record [merge $record [place_unit $unit $x1 0 0]]
        set record [merge $record [place_unit $mirror [expr {-$edge}] 0 1]]
        set edge [expr {$x1 - $gap}]
    }
    lappend drawn $record
}

# rows about the axis
set outers {}
set edge 0
foreach record $drawn index [lsearch -all $drawn *] {
    set clearance [expr {[dict get $record kind] eq "resistors" ? $resistor_clearance : $ring_clearance}]
    set outer [grow [dict get $record bounds] [expr {$clearance + $tap_width}]]
    lappend outers $outer
    set edge [expr {max($edge, -[lindex $outer 0], [lindex $outer 2])}]
    puts "row $index: [expr {[lindex $outer 0] / 200.0}] to [expr {[lindex $outer 2] / 200.0}] um"
}

# pins of each channel: the top pins of the row below, then the bottom pins
# of the row above
set channels {}
for {set i 0} {$i <= [llength $drawn]} {incr i} {
    set below {}
    set above {}
    if {$i > 0} {
        foreach pin [dict get [lindex $drawn $i-1] pins] {
            if {[lindex $pin 1] eq "top"} {lappend below $pin}
        }
    }
    if {$i < [llength $drawn]} {
        foreach pin [dict get [lindex $drawn $i] pins] {
            if {[lindex $pin 1] eq "bottom"} {lappend above $pin}
        }
    }
    lappend channels [list $below $above]
}

# Segments of one side of a channel, {net part low high}. A net of one half
# never crosses the axis: its pins on either side run to a trunk on that
# side. A shared net with pins on both sides, or on the unit that straddles
# the axis, crosses it.
proc segments {group} {
    set xs [dict create]
    set centre [dict create]
    foreach pin $group {
        lassign $pin net side x y mark
        dict lappend xs $net $x
        if {$mark eq "axis"} {dict set centre $net 1}
        if {abs($x) < [u 0.05] && [net_twin $net] ne $net} {
            error "$net, a net of one half, has a pin on the axis"
        }
    }
    set found {}
    dict for {net list} $xs {
        set left [lmap x $list {expr {$x < 0 ? $x : [continue]}}]
        set right [lmap x $list {expr {$x > 0 ? $x : [continue]}}]
        if {[net_twin $net] eq $net && ([dict exists $centre $net] || ([llength $left] && [llength $right]))} {
            lappend found [list $net across [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list]]
            continue
        }
        foreach part {left right} {
            set list [set $part]
            if {[llength $list]} {
                lappend found [list $net $part [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list]]
            }
        }
    }
    return $found
}

# places that each net reaches on each side
set places [dict create]
proc reach {net part} {
    global places
    dict set places $net $part [expr {[dict exists $places $net $part] ? [dict get $places $net $part] + 1 : 1}]
}
set channel_segments {}
foreach channel $channels {
    set both {}
    foreach group $channel {
        set list [segments $group]
        foreach segment $list {reach {*}[lrange $segment 0 1]}
        lappend both $list
    }
    lappend channel_segments $both
}
foreach key $capacitors {
    foreach net [dict get $devices $key nets] {reach $net left}
    foreach net [dict get $devices [twin_of $key] nets] {reach $net right}
}
foreach rail {vss vdd} {
    reach $rail left
    reach $rail right
}

# A net reached twice on a side, or a port there, gets a trunk of metal3 on
# that side. A net on both sides that no segment joins across the axis gets
# a trunk on each side and a bridge above the rows between them.
set port_nets [lmap port $ports {string tolower $port}]
set sides [dict create]
set bridged {}
dict for {net counts} $places {
    set count [dict create left 0 right 0 across 0]
    dict for {part number} $counts {dict set count $part $number}
    dict with count {}
    set port [expr {$net in $port_nets}]
    set need {}
    foreach side {left right} {
        set here [expr {[dict get $count $side] + $across}]
        set other [dict get $count [expr {$side eq "left" ? "right" : "left"}]]
        if {$here >= 2 || ($port && $here) || ([dict get $count $side] && $other && !$across)} {
            lappend need $side
        }
    }
    if {[llength $need] == 2 && !$across} {lappend bridged $net}
    dict set sides $net $need
}
foreach port $port_nets {
    if {![dict exists $sides $port] || ![llength [dict get $sides $port]]} {error "port $port reaches no device"}
}

# Trunks stand in columns outside the rows, the column of a net of the left
# half mirrored by that of its twin on the right and a shared net in the
# same column on both sides.
proc column {net side} {
    expr {$side eq "left" ? $net : [net_twin $net]}
}
set columns {}
dict for {net need} $sides {
    foreach side $need {
        set name [column $net $side]
        if {$name ni $columns} {lappend columns $name}
    }
}
set first {}
foreach name [list vss vdd {*}$port_nets] {
    if {$name in $columns && $name ni $first} {lappend first $name}
}
set columns [concat $first [lmap name [lsort $columns] {expr {$name in $first ? [continue] : $name}}]]

# A net that is no port and has no bridge or capacitor has its trunks among
# the rows instead, in metal3 over the devices, where its tracks need the
# least length beyond its pins. A trunk in the outer columns draws every
# track of its net to the edge of the cell, and on CMFB_CONTROL that wiring
# cost the common-mode loop 14 deg of phase margin. The spans of a column
# are those of the left half, with the right half's reflected.
set outer_nets [concat vss vdd $port_nets $bridged]
foreach key $capacitors {
    lappend outer_nets {*}[dict get $devices $key nets] {*}[dict get $devices [twin_of $key] nets]
}
set spans [dict create]
foreach both $channel_segments index [lsearch -all $channel_segments *] {
    foreach segment [concat {*}$both] {
        lassign $segment net part low high
        if {$net in $outer_nets} continue
        foreach side [dict get $sides $net] {
            if {$part ni [list $side across]} continue
            if {$side eq "right"} {lassign [list [expr {-$high}] [expr {-$low}]] low high}
            dict lappend spans [column $net $side] [list $low $high $index]
        }
    }
}
proc extension {list x} {
    set total 0
    foreach span $list {
        lassign $span low high
        incr total [expr {max(0, $low - $x) + max(0, $x - $high)}]
    }
    return $total
}
# whether a trunk at x over channels bottom to top keeps a pitch from the others
proc free {x bottom top} {
    global taken trunk_pitch
    foreach place $taken {
        lassign $place other low high
        if {abs($x - $other) < $trunk_pitch && $low <= $top && $bottom <= $high} {return 0}
    }
    return 1
}
# the columns with the most spans choose first
set inner_columns [lsort -command {apply {{a b} {
    global spans
    set order [expr {[llength [dict get $spans $b]] - [llength [dict get $spans $a]]}]
    expr {$order ? $order : [string compare $a $b]}
}}} [dict keys $spans]]
set inner [dict create]
set taken {}
foreach name $inner_columns {
    set list [dict get $spans $name]
    set indices [lmap span $list {lindex $span 2}]
    set bottom [tcl::mathfunc::min {*}$indices]
    set top [tcl::mathfunc::max {*}$indices]
    # each end of a span and its neighbours a trunk pitch apart, at least
    # 1.15 um left of the axis so that the reflection stays a pitch away
    set candidates {}
    foreach span $list {
        foreach end [lrange $span 0 1] {
            for {set step -8} {$step <= 8} {incr step} {
                set x [expr {min($end + $step * $trunk_pitch, -$trunk_pitch / 2 - $trunk_width)}]
                lappend candidates [list [extension $list $x] [expr {-$x}] $x]
            }
        }
    }
    set chosen ""
    foreach candidate [lsort -integer -index 0 [lsort -integer -index 1 [lsort -unique -integer -index 2 $candidates]]] {
        set x [lindex $candidate 2]
        if {[free $x $bottom $top]} {
            set chosen $x
            break
        }
    }
    # failing that, the first free place outward of the best
    for {set x [lindex [lsort -integer -index 0 $candidates] 0 2]} {$chosen eq ""} {incr x -$trunk_pitch} {
        if {[free $x $bottom $top]} {set chosen $x}
    }
    lappend taken [list $chosen $bottom $top]
    dict set inner $name $chosen
}

set trunks [dict create]
dict for {net need} $sides {
    foreach side $need {
        set name [column $net $side]
        if {[dict exists $inner $name]} {
            set x [dict get $inner $name]
            dict set trunks $net $side [list [expr {$side eq "left" ? $x : -$x}] $trunk_width]
        }
    }
}
set offset [expr {$edge + [u 3.0]}]
foreach name $columns {
    if {[dict exists $inner $name]} continue
    set width [expr {$name in {vss vdd} ? $power_width : $trunk_width}]
    set x [expr {$offset + $width / 2}]
    dict for {net need} $sides {
        foreach side $need {
            if {[column $net $side] eq $name} {
                dict set trunks $net $side [list [expr {$side eq "left" ? -$x : $x}] $width]
            }
        }
    }
    set offset [expr {$offset + $width + $trunk_pitch - $trunk_width}]
}
proc trunk_x {net side} {
    global trunks
    lindex [dict get $trunks $net $side] 0
}

# Tracks of one side of a channel, by the left edge rule counted outward from
# the axis on each side. Crossing segments take the first tracks, the nets of
# the two halves the next, in the same order on both sides so that each
# track has its mirror image, and the shared nets of one side the rest.
proc tracks {list} {
    global trunks
    set margin [u 0.3]
    set across {}
    set halves [dict create left {} right {}]
    foreach segment $list {
        lassign $segment net part low high
        foreach side {left right} {
            if {$part in [list $side across] && [dict exists $trunks $net $side]} {
                set x [trunk_x $net $side]
                set low [expr {min($low, $x)}]
                set high [expr {max($high, $x)}]
            }
        }
        set low [expr {$low - $margin}]
        set high [expr {$high + $margin}]
        switch $part {
            across {lappend across [list $net $part $low $high]}
            left {dict lappend halves left [list $net $part $low [expr {min($high, -[u 0.15])}]]}
            right {dict lappend halves right [list $net $part [expr {max($low, [u 0.15])}] $high]}
        }
    }
    set assigned {}
    set ends [dict create left {} right {}]
    foreach segment [lsort -index 0 $across] track [lsearch -all $across *] {
        lassign $segment net part low high
        # a crossing track is held as far out on both sides, so that it
        # shifts the tracks of the two halves alike
        set reach [expr {max(-$low, $high)}]
        dict lappend ends left $reach
        dict lappend ends right $reach
        lappend assigned [list $net $track $low $high]
    }
    foreach stage {halves shared} {
        foreach side {left right} {
            set items {}
            foreach segment [dict get $halves $side] {
                lassign $segment net part low high
                if {([net_twin $net] eq $net) != ($stage eq "shared")} continue
                if {$side eq "left"} {
                    lappend items [list [expr {-$high}] [expr {-$low}] $net $low $high]
                } else {
                    lappend items [list $low $high [net_twin $net] $low $high]
                }
            }
            set list [dict get $ends $side]
            foreach item [lsort -command compare_items $items] {
                lassign $item inner outer key low high
                set track 0
                while {$track < [llength $list] && [lindex $list $track] + [u 0.6] > $inner} {incr track}
                if {$track == [llength $list]} {lappend list $outer} else {lset list $track $outer}
                set net [expr {$side eq "left" ? $key : [net_twin $key]}]
                lappend assigned [list $net $track $low $high]
            }
            dict set ends $side $list
        }
    }
    list [expr {max([llength [dict get $ends left]], [llength [dict get $ends right]])}] $assigned
}
proc compare_items {a b} {
    foreach index {0 1} {
        set order [expr {[lindex $a $index] - [lindex $b $index]}]
        if {$order} {return [expr {$order < 0 ? -1 : 1}]}
    }
    string compare [lindex $a 2] [lindex $b 2]
}

# stack the rows and channels
set y 0
set offsets {}
set channel_tracks {}
foreach both $channel_segments index [lsearch -all $channel_segments *] {
    lassign [tracks [lindex $both 0]] lower_count lower
    lassign [tracks [lindex $both 1]] upper_count upper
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
set bridge_y [expr {$y + $track_width / 2}]

# The capacitors stand below the rows, the left bank flipped so that each
# plate strip faces the trunks on its own side. Each bank's plates reach
# their trunks in metal4: counted from the outside, each plate route runs one
# step higher above the bank and each strip route but the first one step
# lower below it, so that no route crosses another capacitor.
set banks {}
foreach side {left right} {
    set record [dict create kind capacitors instances {} pins {} straps {} bounds {} side $side]
    set x [expr {$capacitor_gap / 2}]
    foreach key $capacitors {
        if {$side eq "right"} {set key [twin_of $key]}
        set unit [make_unit {*}[unit_of $key]]
        set width [dict get $unit width]
        set x1 [expr {$side eq "left" ? -$x - $width : $x}]
        set record [merge $record [place_unit $unit $x1 0 [expr {$side eq "left"}]]]
        set x [expr {$x + $width + $capacitor_gap}]
    }
    lappend banks $record
}
set bank_top [tcl::mathfunc::max {*}[lmap bank $banks {lindex [dict get $bank bounds] 3}]]
set bank_dy [expr {-[u 1.0] - $bank_top - [llength $capacitors] * $capacitor_route - [u 0.5]}]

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
proc reach_trunk {net side y} {
    global trunk_ends
    dict lappend trunk_ends [list $net $side] $y
}

# devices to their places and their gate straps
foreach record [list {*}$drawn {*}$banks] \
    dy [list {*}$offsets {*}[lmap bank $banks {set bank_dy}]] {
    foreach instance [dict get $record instances] {
        lassign $instance name x y flip
        select cell $name
        if {$flip} {sideways}
        move to $x [expr {$y + $dy}]
    }
    select clear
    foreach strap [dict get $record straps] {
        lassign $strap layer area
        rect $layer {*}[shift $area 0 $dy]
    }
}

# channels: a track of metal2 for each segment, stubs of metal1 from the pins
foreach channel $channels placed $channel_tracks index [lsearch -all $channels *] {
    lassign $placed lower lower_y upper upper_y
    foreach group $channel assigned [list $lower $upper] base [list $lower_y $upper_y] row [list [expr {$index - 1}] $index] {
        foreach item $assigned {
            lassign $item net track low high
            set ty [expr {$base + $track * $track_pitch}]
            rect metal2 $low [expr {$ty - $track_width / 2}] $high [expr {$ty + $track_width / 2}]
            foreach side {left right} {
                if {![dict exists $trunks $net $side]} continue
                set tx [trunk_x $net $side]
                if {$tx >= $low && $tx <= $high} {
                    via2 $tx $ty
                    reach_trunk $net $side $ty
                }
            }
            foreach pin $group {
                lassign $pin pin_net side x py
                if {$pin_net ne $net || $x < $low || $x > $high} continue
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

# capacitor plates to their trunks
foreach bank $banks {
    set side [dict get $bank side]
    set outward [expr {$side eq "left" ? -1 : 1}]
    set pins [dict get $bank pins]
    set count [expr {[llength $pins] / 2}]
    foreach pin $pins index [lsearch -all $pins *] {
        lassign $pin net part x1 y1 x2 y2
        lassign [shift [list $x1 $y1 $x2 $y2] 0 $bank_dy] x1 y1 x2 y2
        set tx [trunk_x $net $side]
        set step [expr {$count - 1 - $index / 2}]
        set mx [expr {($x1 + $x2) / 2}]
        set end [expr {$tx + $outward * 33}]
        if {$part eq "plate"} {
            set ry [expr {$y2 + ($step + 1) * $capacitor_route}]
            rect metal4 [expr {$mx - [u 0.5]}] [expr {$y2 - [u 0.5]}] [expr {$mx + [u 0.5]}] [expr {$ry + [u 0.5]}]
            rect metal4 $mx [expr {$ry - [u 0.5]}] $end [expr {$ry + [u 0.5]}]
        } elseif {$step == 0} {
            set ry [expr {($y1 + $y2) / 2}]
            set start [expr {$side eq "left" ? $x1 + [u 0.2] : $x2 - [u 0.2]}]
            rect metal4 $start [expr {$ry - [u 0.5]}] $end [expr {$ry + [u 0.5]}]
        } else {
            set ry [expr {$y1 - $step * $capacitor_route}]
            rect metal4 [expr {$mx - [u 0.5]}] [expr {$ry - [u 0.5]}] [expr {$mx + [u 0.5]}] [expr {$y1 + [u 0.5]}]
            rect metal4 $mx [expr {$ry - [u 0.5]}] $end [expr {$ry + [u 0.5]}]
        }
        via3 $tx $ry
        reach_trunk $net $side $ry
    }
}

# Guard rings: substrate taps around the NMOS and resistor rows, n-well taps
# around the PMOS rows, each tied on both sides to its rail's trunks through
# metal2.
set well {}
foreach record $drawn outer $outers dy $offsets {
    lassign [shift $outer 0 $dy] x1 y1 x2 y2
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
    set middle [grow [list $x1 $y1 $x2 $y2] [expr {-$tap_width / 2}]]
    lassign $middle mx1 my1 mx2 my2
    foreach {layer half} [list $tap [expr {$tap_width / 2}] li 33 $contact 17] {
        rect $layer [expr {$mx1 - $half}] [expr {$my1 - $half}] [expr {$mx2 + $half}] [expr {$my1 + $half}]
        rect $layer [expr {$mx1 - $half}] [expr {$my2 - $half}] [expr {$mx2 + $half}] [expr {$my2 + $half}]
        rect $layer [expr {$mx1 - $half}] [expr {$my1 - $half}] [expr {$mx1 + $half}] [expr {$my2 + $half}]
        rect $layer [expr {$mx2 - $half}] [expr {$my1 - $half}] [expr {$mx2 + $half}] [expr {$my2 + $half}]
    }
    set ry [expr {($my1 + $my2) / 2}]
    foreach mx [list $mx1 $mx2] side {left right} {
        rect mcon [expr {$mx - 17}] [expr {$my1 + [u 0.3]}] [expr {$mx + 17}] [expr {$my2 - [u 0.3]}]
        rect metal1 [expr {$mx - 29}] [expr {$my1 + [u 0.3] - 12}] [expr {$mx + 29}] [expr {$my2 - [u 0.3] + 12}]
        via1 $mx $ry
        set tx [trunk_x $rail $side]
        rect metal2 $mx [expr {$ry - $track_width / 2}] $tx [expr {$ry + $track_width / 2}]
        via2 $tx $ry
        reach_trunk $rail $side $ry
    }
}
if {$well ne ""} {rect nwell {*}$well}

# Bridges above the rows join the two trunks of a net that no segment joins
# across the axis. The bridges of a pair of twins run between VDD bridges,
# so that each has the same neighbours.
set order {}
set twinned {}
foreach net [lsort $bridged] {
    if {[net_twin $net] eq $net} {
        if {$net ni {vss vdd}} {lappend order $net}
    } elseif {$net ni $twinned && [net_twin $net] in $bridged} {
        set pair [list $net [net_twin $net]]
        if {[dict exists $home $net] && [dict get $home $net] eq "right"} {set pair [lreverse $pair]}
        lappend order vdd [lindex $pair 0] vdd [lindex $pair 1] vdd
        lappend twinned {*}$pair
    } elseif {$net ni $twinned} {
        lappend order $net
    }
}
foreach rail {vss vdd} {
    if {$rail in $bridged && $rail ni $order} {lappend order $rail}
}
foreach net $order index [lsearch -all $order *] {
    set ty [expr {$bridge_y + $index * $track_pitch}]
    set x1 [trunk_x $net left]
    set x2 [trunk_x $net right]
    rect metal2 [expr {$x1 - [u 0.3]}] [expr {$ty - $track_width / 2}] [expr {$x2 + [u 0.3]}] [expr {$ty + $track_width / 2}]
    foreach x [list $x1 $x2] side {left right} {
        via2 $x $ty
        reach_trunk $net $side $ty
    }
}
foreach net $bridged {
    if {$net ni $order} {error "$net has no bridge between its trunks"}
}

# trunks, with each port labelled at the top of its trunk on its own side
dict for {end ys} $trunk_ends {
    lassign $end net side
    lassign [dict get $trunks $net $side] x width
    set low [expr {[tcl::mathfunc::min {*}$ys] - [u 0.4]}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + [u 0.4]}]
    rect metal3 [expr {$x - $width / 2}] $low [expr {$x + $width / 2}] $high
    set port [lsearch -inline -exact $ports [string toupper $net]]
    set label [expr {[dict exists $home $net] ? [dict get $home $net] : "right"}]
    if {$label ni [dict get $sides $net]} {set label $side}
    if {$port ne "" && $side eq $label} {
        box values [expr {$x - $width / 2}] [expr {$high - [u 0.5]}] [expr {$x + $width / 2}] $high
        label $port n metal3
        port make
    }
}

select top cell
puts "ota: [expr {[box width] / 200.0}] um by [expr {[box height] / 200.0}] um"
gds write $output
quit -noprompt
