gigquad distortion at full scale, 50 kHz
.include benches/harness.spice
.include netlist/biquad.spice
.include netlist/ota.spice

vdd vdd 0 {vdd}
vd vd 0 sin(0 0.3 50k)

* The clock is held low, as in the 5 kHz deck.
vclock clock_source 0 0
vreset reset_source 0 pwl(0 0 1u 0 1.001u {vdd})
vtest test_source 0 0

.control
set num_threads=1
option reltol=1e-4
save v(outp) v(outn)
tran 5n 100u 0 10n
let output = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.txt output
.endc
.end
