source [file join [file dirname [info script]] measure.tcl]

# the worse of nodes A and B
set worst ""
foreach node {a b} {
    set table [measure::read_table [measure::run_file cmfb_$node.txt]]
    set margin [measure::phase_margin [measure::column $table frequency] \
        [measure::column $table magnitude] [measure::column $table phase]]
    measure::figure pm_${node}_deg $margin
    if {$worst eq "" || $margin < $worst} {
        set worst $margin
    }
}
measure::figure pm_deg $worst
