* The distortion deck at the tone that the including deck sets, five periods
* from the operating point, of which the post script reads the last two.
.include benches/harness.spice
.include netlist/biquad.spice
.include netlist/ota.spice

vdd vdd 0 {vdd}
vd vd 0 sin(0 0.3 {tone})

* The clock is held low, as in the 5 kHz deck.
vclock clock_source 0 0
vreset reset_source 0 pwl(0 0 1u 0 1.001u {vdd})
vtest test_source 0 0

.option reltol=1e-4
.tran {0.25/(1000*tone)} {5/tone} 0 {0.5/(1000*tone)}

.control
set num_threads=1
save v(outp) v(outn)
run
let output = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.txt output
.endc
