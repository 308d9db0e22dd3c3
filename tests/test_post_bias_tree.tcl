source [file join [file dirname [info script]] harness.tcl]
set script post_bias_tree.tcl

set known {ibias_ua 10 ibn1_ua 1 ibn3_ua 1 icomp_ua 1 ibp4_ua 1 error_pct 3 halving_ratio_ibn3 0.5 halving_ratio_ibp3 0.52
           moved_pct 1 kick_on_ua 0.31 kick_on_min_ua 0.28 kick_off_na 0.005 tree_supply_ua 2.5}
expect_figures "high error and supply at one end" [list $cases/bias_tree_normal.txt $cases/bias_tree_test.txt] $known
expect_figures "the same at the other end" [list $cases/bias_tree_normal_reversed.txt $cases/bias_tree_test_reversed.txt] $known
expect_failure "loads short of the top" [list $cases/bias_tree_short.txt $cases/bias_tree_short.txt] "not 0 to 1"
expect_failure "runs at different loads" [list $cases/bias_tree_short.txt $cases/bias_tree_test.txt] "different positions"
expect_failure "missing file" [list $cases/bias_tree_absent.txt $cases/bias_tree_test.txt] "no data file*bias_tree_absent.txt"
expect_failure "garbled number" [list $cases/bias_tree_garbled.txt $cases/bias_tree_test.txt] "not a number"
expect_failure "missing column" [list $cases/bias_tree_normal.txt $cases/bias_tree_missing_column.txt] "no vector 'i(bikick)'"

finish
