source [file join [file dirname [info script]] harness.tcl]
set script post_comparator.tcl

set sweep $cases/comparator_sweep.txt
set known {hysteresis_mv 15 delay_ns 45 supply_ua 3 off_level 0.002 off_supply_na 0.1 extra_edges 0}
expect_figures "known waveform, rise slower" [list $sweep $cases/comparator_run.txt] $known
expect_figures "fall slower, larger current first" [list $sweep $cases/comparator_run_reversed.txt] $known
expect_figures "glitch counted as chatter" [list $sweep $cases/comparator_run_chatter.txt] {extra_edges 2 delay_ns 45}
expect_failure "output of the wrong sense" [list $sweep $cases/comparator_run_inverted.txt] "with a fall"
expect_failure "never disabled" [list $sweep $cases/comparator_run_always_enabled.txt] "EN must fall"
expect_failure "missing run file" [list $sweep $cases/comparator_absent.txt] "no data file*comparator_absent.txt"
expect_failure "garbled sweep" [list $cases/comparator_sweep_garbled.txt $cases/comparator_run.txt] "not a number"
expect_failure "files swapped" [list $cases/comparator_run.txt $sweep] "no vector 'v(marker)'"
expect_failure "no files" {} "give the sweep and run files"

finish
