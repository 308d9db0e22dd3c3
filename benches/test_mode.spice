.include benches/harness.spice
.include netlist/ota.spice

vdd vdd 0 {vdd}
vd vd 0 dc {input_dc} ac 1
.param input_dc=0

* test requested at 5 us and released at 70 us
vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 0.5u 1u)
vreset reset_source 0 pwl(0 0 1u 0 1.001u {vdd})
vtest test_source 0 pwl(0 0 5u 0 5.001u {vdd} 70u {vdd} 70.001u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
ac dec 40 1k 10meg
let gain = db(v(outp) - v(outn))
wrdata ac.txt gain
* the cutoff is taken with no input and the ADC tracking
alterparam input_dc = $&held_input
if adc_idle > 0
  alterparam adc_load = 1f
end
reset
save v(outp) v(outn) v(osc_out) v(test)
tran 10n 90u 0 20n
let output = v(outp) - v(outn)
let oscillator = v(osc_out)
let request = v(test)
wrdata test.txt output oscillator request
.endc
