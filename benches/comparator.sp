comparator hysteresis, delay, supply and disable

* the first run sweeps the thresholds, the second steps 20 mV past them, applies the sine and disables
.param sweep_level=0.05 rise_level=0 fall_level=0 sine_level=0 disable_time=1

vsupply vdd 0 {vdd}
vcomparator vdd vdd_comparator 0

* the bias tree's comparator output
ibias vdd ibias 1u

* differential input around 0.6 VDD
vsweep sweep 0 pwl(0 {-sweep_level} 20u {sweep_level} 40u {-sweep_level})
vstep step 0 pwl(0 {fall_level} 1u {fall_level} 1.001u {rise_level} 3u {rise_level} 3.001u {fall_level} 4u {fall_level} 4.001u 0)
vmarker marker 0 pwl(0 0 1u 0 1.001u 1 3u 1 3.001u 0)
vsine sine 0 sin(0 {sine_level} 500k 5u)
vcommon common 0 {0.6*vdd}
bdifference difference 0 v=v(sweep)+v(step)+v(sine)
epositive source_p common difference 0 0.5
enegative source_n common difference 0 -0.5
rpositive source_p inp 1k
rnegative source_n inn 1k

* enable through a kit buffer
venable enable_source 0 pwl(0 {vdd} {disable_time} {vdd} {disable_time+1n} 0)
xenable enable_source 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

xdut inp inn en ibias out vdd_comparator 0 comparator
xbuffer out 0 0 vdd vdd osc_out sky130_fd_sc_hd__buf_8
cload osc_out 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(inp) v(inn) v(out) v(en) v(marker) i(vcomparator)

* thresholds, where a failed meas leaves upper or lower undefined so that the let below stops the run
tran 10n 40u
let difference = v(inp) - v(inn)
let half = v(vdd)[0] / 2
meas tran upper find difference when v(out)=$&half rise=1 > thresholds.log
meas tran lower find difference when v(out)=$&half fall=1 >> thresholds.log
wrdata comparator_sweep.txt v(vdd) difference v(out)

* steps, sine, disable
let rise = upper + 0.02
let fall = lower - 0.02
alterparam rise_level = $&rise
alterparam fall_level = $&fall
alterparam sweep_level = 0
alterparam sine_level = 0.15
alterparam disable_time = 25.5u
reset
tran 1n 31u
let difference = v(inp) - v(inn)
wrdata comparator_run.txt v(vdd) difference v(marker) v(en) v(out) i(vcomparator)
.endc
.end
