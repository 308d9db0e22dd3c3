gigquad anti-alias function in transient
.include benches/harness.spice
.include netlist/biquad.spice
.include netlist/ota.spice

vdd vdd 0 {vdd}
* two tones of 150 mVpp each in series, to form the differential input
vpass vd stop_tone sin(0 0.075 50k)
vstop stop_tone 0 sin(0 0.075 5meg)

vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 0.5u 1u)
vreset reset_source 0 pwl(0 0 1u 0 1.001u {vdd})
vtest test_source 0 0

.control
set num_threads=1
save v(outp) v(outn)
tran 2n 40u 0 4n
let output = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata function.txt output
.endc
.end
