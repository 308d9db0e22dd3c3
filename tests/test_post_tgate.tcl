source [file join [file dirname [info script]] harness.tcl]
set script post_tgate.tcl

expect_figures "known peaks, others outside the window" [list $cases/tgate_known.txt] {ron_max_kohm 4.2 off_leak_na 3}
expect_figures "larger peak first" [list $cases/tgate_first_larger.txt] {ron_max_kohm 4.2 off_leak_na 3}
expect_figures "larger peak second" [list $cases/tgate_second_larger.txt] {ron_max_kohm 4.2 off_leak_na 3}
# The open gate's input sits 0.5 V away from the closed gate's here, so that
# a window taken on the wrong column gives 9 nA instead of 7 nA.
expect_figures "open gate windowed on its own input" [list $cases/tgate_open_side_apart.txt] {ron_max_kohm 4 off_leak_na 7}
expect_figures "window ends at VDD - 0.3 V" [list $cases/tgate_low_supply.txt] {ron_max_kohm 3.3 off_leak_na 1}
expect_failure "missing file" [list $cases/tgate_absent.txt] "no data file*tgate_absent.txt"
expect_failure "garbled number" [list $cases/tgate_garbled.txt] "not a number"
expect_failure "missing column" [list $cases/tgate_missing_column.txt] "no vector 'i(vload)'"
expect_failure "sweep short of the window" [list $cases/tgate_short_sweep.txt] "sweep covers"
expect_failure "current against the drop" [list $cases/tgate_reversed_current.txt] "disagree in sign"

finish
