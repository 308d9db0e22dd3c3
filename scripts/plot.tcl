source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] ni {8 10}} {
    puts stderr "usage: tclsh plot.tcl DATA X Y XLOG TITLE XLABEL YLABEL PNG ?XSCALE YSCALE?"
    exit 2
}
lassign $argv data xname yname xlog title xlabel ylabel png xscale yscale
if {$xscale eq ""} {
    set xscale 1.0
    set yscale 1.0
}

set table [measure::read_table $data]
set xs [lmap x [measure::column $table $xname] {expr {$x * $xscale}}]
set ys [lmap y [measure::column $table $yname] {expr {$y * $yscale}}]
if {$xlog} {
    set xs [lmap x $xs {expr {log10($x)}}]
}

# frame
set width 640
set height 400
set left 70
set right 20
set top 48
set bottom 50
set xmin [tcl::mathfunc::min {*}$xs]
set xmax [tcl::mathfunc::max {*}$xs]
set ymin [tcl::mathfunc::min {*}$ys]
set ymax [tcl::mathfunc::max {*}$ys]
set margin [expr {0.05 * ($ymax - $ymin + 1e-12)}]
set ymin [expr {$ymin - $margin}]
set ymax [expr {$ymax + $margin}]

proc px {x} {
    global left width right xmin xmax
    expr {$left + ($x - $xmin) / ($xmax - $xmin) * ($width - $left - $right)}
}
proc py {y} {
    global top height bottom ymin ymax
    expr {$height - $bottom - ($y - $ymin) / ($ymax - $ymin) * ($height - $top - $bottom)}
}

set commands {}
lappend commands "viewbox 0 0 $width $height" "fill white" "rectangle 0 0 $width $height"
lappend commands "stroke gray" "fill none" "stroke-width 1"
lappend commands "rectangle $left $top [expr {$width - $right}] [expr {$height - $bottom}]"

# ticks
lappend commands "font 'DejaVu-Sans'" "font-size 12" "stroke none" "fill black"
for {set i 0} {$i <= 4} {incr i} {
    set x [expr {$xmin + $i * ($xmax - $xmin) / 4.0}]
    set label [expr {$xlog ? [format %.3g [expr {pow(10, $x)}]] : [format %.3g $x]}]
    set shift [expr {$i == 4 ? 45 : 15}]
    lappend commands "text [expr {[px $x] - $shift}] [expr {$height - $bottom + 16}] '$label'"
    set y [expr {$ymin + $i * ($ymax - $ymin) / 4.0}]
    lappend commands "text 8 [expr {[py $y] + 4}] '[format %.3g $y]'"
}
lappend commands "font-size 14" "text $left 16 '$title'"
lappend commands "font-size 12" "text [expr {$width / 2 - 40}] [expr {$height - 12}] '$xlabel'"
lappend commands "text 8 [expr {$top - 6}] '$ylabel'"

# curve
set points {}
foreach x $xs y $ys {
    lappend points "[format %.1f [px $x]],[format %.1f [py $y]]"
}
lappend commands "stroke blue" "stroke-width 1.5" "fill none" "polyline [join $points { }]"

set drawing [file rootname $png].mvg
set channel [open $drawing w]
puts $channel [join $commands \n]
close $channel
exec magick -size ${width}x${height} mvg:$drawing $png
file delete $drawing
