set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {message} {
    puts stderr $message
    exit 1
}

# the flow's folder, given or in the bench's run folder
if {[llength $argv] == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set work [file normalize [file join $env(SIGNOFF_DIR) orfs]]
} else {
    fail "usage: tclsh flow/run.tcl WORK, or from a bench with SIGNOFF_DIR"
}
# The folder is emptied first, so keep it inside build.
if {![string match $root/build/?* $work]} {
    fail "the flow's folder $work is not inside $root/build"
}
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(FLOW_HOME)] || ![file isfile $env(FLOW_HOME)/Makefile]} {
    fail "FLOW_HOME does not hold the flow's Makefile"
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "no $tool on the path"
    }
}
# abc can hang under a long TMPDIR, so keep it short
set env(TMPDIR) /tmp

set flow [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2]
set results $work/results/sky130hd/test_ctrl/base
set logs $work/logs/sky130hd/test_ctrl/base

# clean folder
file delete -force $work
file mkdir $work

# corners and their Liberty, as the flow reads them
proc flow_variable {name} {
    set value {}
    foreach line [split [exec {*}$::flow print-$name] \n] {
        regexp "^$name: (.*)\$" $line -> value
    }
    if {[llength $value] == 0} {
        fail "the flow gives no $name"
    }
    return $value
}
set corners [flow_variable TIMING_CORNERS]
set expected {fast_cold fast_hot slow_cold slow_hot}
if {[lsort $corners] ne $expected} {
    fail "the timed corners are '$corners', expected [join $expected {, }]"
}
foreach corner [flow_variable CORNERS] {
    if {$corner ni $corners} {
        fail "the flow repairs at $corner, which is not timed"
    }
}
foreach corner $corners {
    set liberty($corner) [flow_variable [string toupper $corner]_LIB_FILES]
}

# flow
set start [clock seconds]
if {[catch {exec {*}$flow finish > $work/flow.log 2>@1}]} {
    catch {exec tail -n 30 $work/flow.log} tail
    fail "the flow failed, see $work/flow.log\n$tail"
}
set seconds [expr {[clock seconds] - $start}]

# timing, one corner a session
set reports {}
foreach corner $corners {
    set env(FLOW_LIBERTY) $liberty($corner)
    set env(FLOW_RESULTS) $results
    set env(FLOW_REPORT) $work/timing_$corner.rpt
    if {[catch {exec openroad -exit -no_init -no_splash -threads 1 $root/flow/timing.tcl \
            > $work/timing_$corner.log 2>@1}]} {
        fail "timing at $corner failed, see $work/timing_$corner.log"
    }
    lappend reports $corner $work/timing_$corner.rpt
}

# figures
if {[catch {exec tclsh $root/scripts/flow_figures.tcl $logs/5_2_route.json $logs/6_report.json \
        {*}$reports} figures]} {
    fail $figures
}
puts $figures
puts "The flow ran in $seconds s in $work."
