gigquad supply power
.include benches/harness.spice
.include netlist/biquad.spice
.include netlist/ota.spice

vdd vdd 0 {vdd}
vd vd 0 sin(0 0.3 5k 40u)

vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 0.5u 1u)
vreset reset_source 0 pwl(0 0 1u 0 1.001u {vdd})
vtest test_source 0 0

.control
set num_threads=1
save v(vdd) vdd#branch
tran 50n 240u 0 200n
let power = -v(vdd) * i(vdd)
set wr_singlescale
set wr_vecnames
wrdata power.txt power
.endc
.end
