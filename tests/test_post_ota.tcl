source [file join [file dirname [info script]] harness.tcl]
set script post_ota.tcl

# The cases hold Gm = 15 uS, 17 uA idle, a gain of 52 dB and a 60 MHz pole.
set common {gm_us 15 0.05 idle_ua 17 0.01 gain_db 52 0.01 pole_mhz 60 0.3}
expect_figures_within "linear transconductor" [list $cases/ota_linear] [concat $common {gm_flat_pct 0 0.02}]
expect_figures_within "2% droop at both ends" [list $cases/ota_droop] [concat $common {gm_flat_pct 2 0.02}]
expect_figures_within "3% droop at +300 mV, 1% at -300 mV" [list $cases/ota_droop_positive_end] [concat $common {gm_flat_pct 3 0.02}]
expect_figures_within "1% droop at +300 mV, 3% at -300 mV" [list $cases/ota_droop_negative_end] [concat $common {gm_flat_pct 3 0.02}]

expect_failure "missing dc file" [list $cases/ota_missing] "no data file*ota_missing/ota_dc.txt"
expect_failure "row with an extra field" [list $cases/ota_garbled] "line 11 has 6 values for 5 names"
expect_failure "number that does not parse" [list $cases/ota_garbled_value] "line 13: '5.2e-06e' is not a number"
expect_failure "sweep short of full scale" [list $cases/ota_short_sweep] "beyond"
expect_failure "sweep short at the positive end only" [list $cases/ota_short_positive_end] "beyond"
expect_failure "sweep short at the negative end only" [list $cases/ota_short_negative_end] "beyond"
expect_failure "no such folder" [list $cases/ota_no_such_case] "no data file*ota_no_such_case/ota_dc.txt"

finish
