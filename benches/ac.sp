gigquad frequency response
.include benches/harness.spice
.include netlist/biquad.spice
.include netlist/ota.spice

vdd vdd 0 {vdd}
vd vd 0 dc 0 ac 1

* reset held, so the operating point finds the logic in normal mode
vclock clock_source 0 0
vreset reset_source 0 0
vtest test_source 0 0

.control
set num_threads=1
save v(outp) v(outn)
ac dec 40 1k 10meg
let gain = db(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata ac.txt gain
.endc
.end
