set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {[llength $files] == 0} {
    puts "no tests in $here"
    exit 1
}
set failures {}
foreach file $files {
    puts "[file tail $file]"
    if {[catch {exec tclsh $file >@ stdout 2>@ stderr} message]} {
        lappend failures [file tail $file]
    }
}
if {[llength $failures] > 0} {
    puts "failed: [join $failures {, }]"
    exit 1
}
puts "all [llength $files] test files passed"
