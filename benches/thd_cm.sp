gigquad distortion at full scale, input common mode 50 mV off VCM
.include benches/harness.spice
.include netlist/biquad.spice
.include netlist/ota.spice

vdd vdd 0 {vdd}
vd vd 0 sin(0 0.3 5k)

* The clock is held low, because test_ctrl holds its outputs in normal mode
* and a running clock costs most of the run time without moving a harmonic.
vclock clock_source 0 0
vreset reset_source 0 pwl(0 0 1u 0 1.001u {vdd})
vtest test_source 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4
save v(outp) v(outn)
alterparam input_offset = -0.05
reset
tran 20n 400u 0 50n
let output = v(outp) - v(outn)
wrdata thd_low.txt output
alterparam input_offset = 0.05
reset
tran 20n 400u 0 50n
let output = v(outp) - v(outn)
wrdata thd_high.txt output
.endc
.end
