if {[llength $argv] < 4 || [llength $argv] % 2} {
    puts stderr "usage: flow_figures.tcl ROUTE_METRICS FINAL_METRICS CORNER TIMING \[CORNER TIMING ...\]"
    exit 1
}
set reports [lassign $argv route_metrics final_metrics]

proc read_text {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Sections of a corner's timing report, as a dict from name to text. Each
# starts at a line "Section NAME" written by the timing script.
proc sections {path} {
    set found {}
    set name ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^Section (\S+)\s*$} $line -> name]} {
            if {[dict exists $found $name]} {
                error "section $name twice in $path"
            }
            dict set found $name ""
        } elseif {$name ne ""} {
            dict append found $name $line \n
        } elseif {[string trim $line] ne ""} {
            error "text before the first section in $path"
        }
    }
    foreach name {paths registers electrical reset} {
        if {![dict exists $found $name]} {
            error "no section $name in $path"
        }
    }
    return $found
}

# Worst slack of each path type in the text of report_checks, as a dict with
# keys max and min. Each path must give its type before its slack.
proc worst_slacks {text where} {
    set worst {}
    set type ""
    foreach line [split $text \n] {
        if {[regexp {^\s*Path Type:\s*(\S+)\s*$} $line -> found]} {
            if {$found ni {max min}} {
                error "path type '$found' in $where"
            }
            set type $found
        } elseif {[regexp {slack} $line]} {
            if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack verdict]
                || ![string is double -strict $slack]} {
                error "unparsed slack line '[string trim $line]' in $where"
            }
            if {$type eq ""} {
                error "slack without a path type in $where"
            }
            if {($slack < 0) != ($verdict eq "VIOLATED")} {
                error "slack $slack marked $verdict in $where"
            }
            if {![dict exists $worst $type] || $slack < [dict get $worst $type]} {
                dict set worst $type $slack
            }
            set type ""
        }
    }
    return $worst
}

proc require_types {worst types where} {
    foreach type $types {
        if {![dict exists $worst $type]} {
            error "no $type path in $where"
        }
    }
}

# Violation counts of slew, capacitance and fanout, each given once.
proc electrical {text where} {
    set counts {}
    foreach line [split $text \n] {
        if {[regexp {^(max_\w+)_violations = (.*)$} $line -> check value]} {
            if {$check ni {max_slew max_capacitance max_fanout}} {
                error "unknown count $check in $where"
            }
            if {[dict exists $counts $check]} {
                error "$check count twice in $where"
            }
            if {![string is entier -strict $value] || $value < 0} {
                error "${check}_violations reads '$value' in $where, not a count"
            }
            dict set counts $check $value
        }
    }
    foreach check {max_slew max_capacitance max_fanout} {
        if {![dict exists $counts $check]} {
            error "no ${check}_violations in $where"
        }
    }
    return $counts
}

# Time by which REV falls before NORM rises after RST_N falls, from the
# earliest path to a rise of NORM and the latest to a fall of REV.
proc reset_break {text where} {
    set arrivals {}
    set path {}
    foreach line [split $text \n] {
        if {[regexp {^Startpoint: (\S+)} $line -> name]} {
            set path [dict create start $name]
        } elseif {[regexp {^Endpoint: (\S+)} $line -> name]} {
            dict set path end $name
        } elseif {[regexp {^\s*Path Type:\s*(\S+)\s*$} $line -> type]} {
            dict set path type $type
        } elseif {[regexp {^\s*\S+\s+\S+\s+([v^])\s+(\S+)\s+\((in|out)\)\s*$} $line -> edge name direction]} {
            dict set path $direction "$edge $name"
        } elseif {[regexp {data arrival time} $line]} {
            if {![regexp {^\s*(\S+)\s+data arrival time\s*$} $line -> arrival]
                || ![string is double -strict $arrival]} {
                error "unparsed arrival line '[string trim $line]' in $where"
            }
            foreach key {start end type in out} {
                if {![dict exists $path $key]} {
                    error "reset path without its $key in $where"
                }
            }
            set key [list [dict get $path type] [dict get $path in] [dict get $path out]]
            if {[dict exists $arrivals $key]} {
                error "two reset paths to [dict get $path out] in $where"
            }
            dict set arrivals $key $arrival
            set path {}
        }
    }
    set norm [list min {v RST_N} {^ NORM}]
    set rev [list max {v RST_N} {v REV}]
    foreach key [list $norm $rev] {
        if {![dict exists $arrivals $key]} {
            error "no [lindex $key 0] path from a fall of RST_N to '[lindex $key 2]' in $where"
        }
    }
    if {[dict size $arrivals] != 2} {
        error "reset paths other than NORM's rise and REV's fall in $where"
    }
    expr {[dict get $arrivals $norm] - [dict get $arrivals $rev]}
}

proc metric {path key} {
    set pattern "^\\s*\"$key\":\\s*(\[^,\\s\]+),?\\s*\$"
    # The flow's metrics name some keys twice, as each check adds its
    # figure, so the last value of a key is the one after the last check.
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

proc worst {values} {
    tcl::mathfunc::min {*}$values
}

if {[catch {
    set corners {}
    foreach {corner path} $reports {
        if {![regexp {^[a-z0-9_]+$} $corner]} {
            error "corner name '$corner'"
        }
        if {$corner in $corners} {
            error "corner $corner twice"
        }
        lappend corners $corner
        set text [sections $path]

        set paths [worst_slacks [dict get $text paths] "the paths of $path"]
        require_types $paths {max min} "the paths of $path"
        set setup($corner) [dict get $paths max]
        set hold($corner) [dict get $paths min]

        set registers [worst_slacks [dict get $text registers] "the register paths of $path"]
        require_types $registers max "the register paths of $path"
        set register_setup($corner) [dict get $registers max]

        set electrical($corner) [electrical [dict get $text electrical] "the electrical checks of $path"]
        set reset($corner) [reset_break [dict get $text reset] "the reset paths of $path"]
    }
    set routing [count $route_metrics detailedroute__route__drc_errors]
    set antenna [count $route_metrics detailedroute__antenna__violating__nets]
    set cells [count $final_metrics finish__design__instance__count__stdcell]
    set area [metric $final_metrics finish__design__instance__area__stdcell]
} message]} {
    puts stderr $message
    exit 1
}

# setup and recovery, hold and removal
foreach corner $corners {
    puts "setup_slack_${corner}_ns = $setup($corner)"
}
foreach corner $corners {
    puts "hold_slack_${corner}_ns = $hold($corner)"
}
puts "setup_slack_ns = [worst [lmap corner $corners {set setup($corner)}]]"
puts "hold_slack_ns = [worst [lmap corner $corners {set hold($corner)}]]"
puts "register_setup_slack_ns = [worst [lmap corner $corners {set register_setup($corner)}]]"

# break before make at reset
foreach corner $corners {
    puts "reset_break_${corner}_ns = [format %.3f $reset($corner)]"
}
puts "reset_break_ns = [format %.3f [worst [lmap corner $corners {set reset($corner)}]]]"

# after detailed routing, and at every corner
puts "routing_violations = $routing"
puts "antenna_violations = $antenna"
set total [expr {$routing + $antenna}]
foreach check {max_slew max_capacitance max_fanout} {
    set sum 0
    foreach corner $corners {
        incr sum [dict get $electrical($corner) $check]
    }
    puts "${check}_violations = $sum"
    incr total $sum
}
puts "violations = $total"

# placed cells without fill
puts "cells = $cells"
puts "area_um2 = $area"
