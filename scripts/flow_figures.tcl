if {[llength $argv] != 4} {
    puts stderr "usage: flow_figures.tcl SLOW_TIMING FAST_TIMING ROUTE_METRICS FINAL_METRICS"
    exit 1
}
lassign $argv slow_report fast_report route_metrics final_metrics

proc read_text {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Worst slack of each path type in a report of report_checks, as a dict with
# keys max and min. Each path must give its type before its slack.
proc worst_slacks {path} {
    set worst {}
    set type ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*Path Type:\s*(\S+)\s*$} $line -> found]} {
            if {$found ni {max min}} {
                error "path type '$found' in $path"
            }
            set type $found
        } elseif {[regexp {slack} $line]} {
            if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack verdict]
                || ![string is double -strict $slack]} {
                error "unparsed slack line '[string trim $line]' in $path"
            }
            if {$type eq ""} {
                error "slack without a path type in $path"
            }
            if {($slack < 0) != ($verdict eq "VIOLATED")} {
                error "slack $slack marked $verdict in $path"
            }
            if {![dict exists $worst $type] || $slack < [dict get $worst $type]} {
                dict set worst $type $slack
            }
            set type ""
        }
    }
    foreach type {max min} {
        if {![dict exists $worst $type]} {
            error "no $type path in $path"
        }
    }
    return $worst
}

# The flow's metrics name some keys twice, as each check adds its figure, so
# the last value of a key is the one after the last check.
proc metric {path key} {
    set pattern "^\\s*\"$key\":\\s*(\[^,\\s\]+),?\\s*\$"
    set matches [regexp -all -inline -line $pattern [read_text $path]]
    if {[llength $matches] == 0} {
        error "no $key in $path"
    }
    set value [lindex $matches end]
    if {![string is double -strict $value]} {
        error "$key reads '$value' in $path"
    }
    return $value
}

proc count {path key} {
    set value [metric $path $key]
    if {![string is entier -strict $value] || $value < 0} {
        error "$key reads '$value' in $path, not a count"
    }
    return $value
}

if {[catch {
    set slow [worst_slacks $slow_report]
    set fast [worst_slacks $fast_report]
    set routing [count $route_metrics detailedroute__route__drc_errors]
    set antenna [count $route_metrics detailedroute__antenna__violating__nets]
    set cells [count $final_metrics finish__design__instance__count__stdcell]
    set area [metric $final_metrics finish__design__instance__area__stdcell]
} message]} {
    puts stderr $message
    exit 1
}

# setup and recovery, hold and removal
puts "setup_slack_slow_ns = [dict get $slow max]"
puts "setup_slack_fast_ns = [dict get $fast max]"
puts "hold_slack_slow_ns = [dict get $slow min]"
puts "hold_slack_fast_ns = [dict get $fast min]"
puts "setup_slack_ns = [expr {min([dict get $slow max], [dict get $fast max])}]"
puts "hold_slack_ns = [expr {min([dict get $slow min], [dict get $fast min])}]"

# after detailed routing
puts "routing_violations = $routing"
puts "antenna_violations = $antenna"
puts "violations = [expr {$routing + $antenna}]"

# placed cells without fill
puts "cells = $cells"
puts "area_um2 = $area"
