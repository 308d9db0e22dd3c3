source [file join [file dirname [info script]] harness.tcl]
set script results_table.tcl
set table [file join [pwd] build tests results.rst]
file mkdir [file dirname $table]

# the cells of the table, row by row, as one line each
proc table_rows {arguments} {
    file delete $::table
    lassign [run [list $::table {*}$arguments -- $::cases/results_limits.toml]] code output
    if {$code != 0} {
        return [list $code $output]
    }
    set handle [open $::table]
    set rows {}
    set row {}
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^   \* - (.*)$} $line -> cell]} {
            if {[llength $row] > 0} { lappend rows [join $row |] }
            set row [list $cell]
        } elseif {[regexp {^     -\s?(.*)$} $line -> cell]} {
            lappend row $cell
        }
    }
    lappend rows [join $row |]
    close $handle
    return [list 0 $rows]
}

proc expect_rows {label arguments expected} {
    lassign [table_rows $arguments] code rows
    if {$code != 0} {
        report 0 $label "exit $code: $rows"
        return
    }
    foreach line $expected {
        report [expr {$line in $rows}] $label "no row '$line' in: [join $rows \n]"
    }
}

set worst_rows {
    {Distortion|at most -40 dB|run, mismatch|-47, worst of 3 samples (-58 to -47)||}
    {Distortion|at most -40 dB|run|-60.5|-55.25|}
    {Phase margin|at least 45 deg|run, mismatch|48, worst of 2 samples (48 to 62)||}
    {Phase margin|at least 45 deg|run|||51}
}
expect_rows "worst sample and corners" [list run=$cases/results_values.csv] $worst_rows
expect_rows "samples in reverse order" [list run=$cases/results_values_reversed.csv] $worst_rows
expect_rows "two runs keep their labels" [list one=$cases/results_values.csv two=$cases/results_values.csv] {
    {Distortion|at most -40 dB|one|-60.5|-55.25|}
    {Distortion|at most -40 dB|two|-60.5|-55.25|}
}

expect_rows "a later file of a label replaces its rows" [list run=$cases/results_values.csv run=$cases/results_rerun.csv] {
    {Distortion|at most -40 dB|run|-61.5|-55.25|}
    {Phase margin|at least 45 deg|run|||51}
}

proc expect_table_failure {label arguments pattern} {
    file delete $::table
    expect_failure $label [list $::table {*}$arguments -- $::cases/results_limits.toml] $pattern
    report [expr {![file exists $::table]}] "$label leaves no table" "$::table was written"
}
expect_table_failure "garbled number" [list run=$cases/results_garbled.csv] "not a number"
expect_table_failure "missing file" [list run=$cases/results_absent.csv] "no such file"
expect_table_failure "no header" [list run=$cases/results_no_header.csv] "values header"
expect_table_failure "no label" [list $cases/results_values.csv] "LABEL="

finish
