gigquad distortion at full scale
.include benches/harness.spice
.include netlist/biquad.spice
.include netlist/ota.spice

vdd vdd 0 {vdd}
vd vd 0 sin(0 0.3 5k)

vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 0.5u 1u)
vreset reset_source 0 pwl(0 0 1u 0 1.001u {vdd})
vtest test_source 0 0

.control
set num_threads=1
option reltol=1e-4
save v(outp) v(outn)
tran 20n 400u 0 50n
let output = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.txt output
.endc
.end
