.include benches/harness.spice
.include netlist/biquad.spice
.include netlist/ota.spice

* The kit's logic cells carry no junction or wire capacitance, so their
* internal charges fall under the default charge tolerance and the step
* control ignores them. Their latches then flipped at clock edges, so tighten
* the tolerance to a tenth of a femtocoulomb.
.option chgtol=1e-16

vdd vdd 0 {vdd}
vd vd 0 dc {input_dc} ac 1
.param input_dc=0

* An idle ADC still samples while ADC_TRACK is high. Its 2 pF per side is
* switched in only when the deck sets the ADC idle.
.param adc_sample=1f
sadc_p outp adc_sample_p adc_track 0 adc_switch
sadc_n outn adc_sample_n adc_track 0 adc_switch
csample_p adc_sample_p 0 {adc_sample}
csample_n adc_sample_n 0 {adc_sample}
.model adc_switch sw vt={vdd/2} vh=0.1 ron=1k roff=1e12

* test requested at 5 us and released at 70 us, clock of 0.5 to 4 MHz
.param clock_period=1u
vclock clock_source 0 pulse(0 {vdd} {clock_period/2} 1n 1n {clock_period/2} {clock_period})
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
  alterparam adc_sample = 2p
end
reset
save v(outp) v(outn) v(osc_out) v(test)
* Run 40 us past the release, since with 300 mV held at the input the
* outputs need about 13 us to settle at ff_hot.
tran 10n 110u 0 20n
let output = v(outp) - v(outn)
let oscillator = v(osc_out)
let request = v(test)
wrdata test.txt output oscillator request
.endc
