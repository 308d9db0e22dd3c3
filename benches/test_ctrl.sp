test_ctrl sequencing in kit cells

.include build/test_ctrl/test_ctrl.spice

Vdd vdd 0 {vdd}

* stimulus
* TEST holds high through a whole entry and exit, then a pulse ends during
* entry, a one-cycle pulse follows, and a one-cycle drop comes during exit.
* RST_N falls in test mode 20 ns before a check and rises with TEST high.
Vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Vreset reset_source 0 pwl(0 0 2.2u 0 2.201u {vdd} 41.98u {vdd} 41.981u 0 43.2u 0 43.201u {vdd})
Vtest test_source 0 pwl(0 0
+ 4u 0 4.001u {vdd} 12u {vdd} 12.001u 0
+ 18u 0 18.001u {vdd} 20u {vdd} 20.001u 0
+ 25u 0 25.001u {vdd} 26u {vdd} 26.001u 0
+ 31u 0 31.001u {vdd} 35u {vdd} 35.001u 0
+ 36u 0 36.001u {vdd} 46u {vdd} 46.001u 0)

Rclock clock_source clock_drive 1k
Rreset reset_source reset_drive 1k
Rtest test_source test_drive 1k
Xclock_buffer clock_drive 0 0 vdd vdd clock sky130_fd_sc_hd__buf_2
Xreset_buffer reset_drive 0 0 vdd vdd reset_n sky130_fd_sc_hd__buf_2
Xtest_buffer test_drive 0 0 vdd vdd test sky130_fd_sc_hd__buf_2

Xdut clock reset_n test comp_en test_bias norm rev kick vdd 0 test_ctrl

* estimated load of the switch gates and wiring on each output
Cw_comp_en comp_en 0 50f
Cw_test_bias test_bias 0 100f
Cw_norm norm 0 150f
Cw_rev rev 0 150f
Cw_kick kick 0 50f

.control
set num_threads=1
save v(clock) v(reset_n) v(test) v(comp_en) v(test_bias) v(norm) v(rev) v(kick)
* Integrate with Gear at a tight relative tolerance, because looser steps
* across a clock edge let a flip-flop take the new state of the flip-flop that
* feeds it, which shows as false sequence errors.
option method=gear
option reltol=1e-4
tran 10n 50.5u

set wr_singlescale
set wr_vecnames
wrdata test_ctrl.txt v(clock) v(reset_n) v(test) v(comp_en) v(test_bias) v(norm) v(rev) v(kick)
.endc

.end
