if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
# abc can hang under a long TMPDIR, so keep it short
set ::env(TMPDIR) /tmp

set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $library/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cell_spice $library/spice/sky130_fd_sc_hd.spice
set build build/test_ctrl
set outputs {COMP_EN TEST_BIAS NORM REV KICK}
file mkdir $build
file delete $build/test_ctrl.v $build/test_ctrl.v.partial $build/test_ctrl.spice

# elaborate
yosys read_liberty -lib $liberty
yosys read_slang rtl/test_ctrl.sv --top test_ctrl
yosys hierarchy -check -top test_ctrl

# map to kit cells
yosys synth -top test_ctrl -flatten -nofsm
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys rename -enumerate -pattern cell% t:*
yosys rename -hide w:* x:* %d
yosys splitnets
yosys opt_clean -purge
yosys check -assert
yosys tee -o $build/test_ctrl.stat stat -liberty $liberty

# Fail when an output is not driven by a flip-flop, because a gate after the
# state register could glitch NORM and REV together.
foreach port $outputs {
    yosys select -assert-count 1 w:$port {%ci1:+[Q]} t:*df* %i
}

yosys write_verilog -noattr -noexpr $build/test_ctrl.v.partial

# cell ports in the kit's order
set used {}
set netlist [open $build/test_ctrl.v.partial]
foreach {match type} [regexp -all -inline {\m(sky130_fd_sc_hd__\w+)\s} [read $netlist]] {
    dict set used $type 1
}
close $netlist

set ports {}
set handle [open $cell_spice]
set type ""
while {[gets $handle line] >= 0} {
    if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $line -> type rest]} {
        if {[dict exists $used $type]} {
            dict set ports $type $rest
        } else {
            set type ""
        }
    } elseif {$type ne "" && [regexp {^\+\s*(.*)$} $line -> rest]} {
        dict append ports $type " $rest"
    } else {
        set type ""
    }
}
close $handle

set blackboxes $build/cells_by_spice_order.v
set handle [open $blackboxes w]
foreach type [dict keys $used] {
    if {![dict exists $ports $type]} {
        error "$type is not in $cell_spice"
    }
    set pins [dict get $ports $type]
    puts $handle "(* blackbox *) module $type ([join $pins ", "]);"
    foreach pin $pins {
        puts $handle "    inout $pin;"
    }
    puts $handle "endmodule"
}
close $handle

# power pins
yosys read_verilog -overwrite $blackboxes
yosys add -inout VDD 1 test_ctrl
yosys add -inout VSS 1 test_ctrl
yosys cd test_ctrl
foreach type [dict keys $used] {
    set pins [dict get $ports $type]
    yosys tee -q -o $build/cells.list select -list t:$type
    set handle [open $build/cells.list]
    set cells [split [string trim [read $handle]] "\n"]
    close $handle
    foreach cell $cells {
        set cell [regsub {^test_ctrl/} $cell ""]
        foreach {pin net} {VPWR VDD VPB VDD VGND VSS VNB VSS} {
            if {$pin ni $pins} {
                error "$type has no pin $pin in $cell_spice"
            }
            yosys connect -port $cell $pin $net
        }
    }
}
yosys cd
file delete $build/cells.list
yosys setattr -mod -unset top test_ctrl

yosys write_spice -neg VSS -pos VDD $build/test_ctrl.spice.raw

# The subcircuit must carry no jumper source and no unconnected pin, and its
# ports must read exactly as the benches instantiate them.
set handle [open $build/test_ctrl.spice.raw]
set text [read $handle]
close $handle
file delete $build/test_ctrl.spice.raw
set header ".subckt test_ctrl CLK RST_N TEST [join $outputs] VDD VSS"
set lines {}
set subcircuits 0
foreach line [split $text "\n"] {
    if {[regexp -nocase {^\.subckt\s} $line]} {
        if {![string equal -nocase [join $line] $header]} {
            error "write_spice gave '$line', expected '$header'"
        }
        set line $header
        incr subcircuits
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set line .ends
    } elseif {[regexp {^[Vv]} $line]} {
        error "write_spice joined two nets with a source: $line"
    } elseif {[regexp {\m_NC} $line]} {
        error "a cell pin is left open: $line"
    } elseif {[regexp {^\*} $line] || $line eq ""} {
        continue
    }
    lappend lines $line
}
if {$subcircuits != 1} {
    error "write_spice gave $subcircuits subcircuits, expected test_ctrl alone"
}
set handle [open $build/test_ctrl.spice w]
puts $handle [join $lines "\n"]
close $handle
file rename -force $build/test_ctrl.v.partial $build/test_ctrl.v
