gigquad power-up
.include benches/harness.spice
.include netlist/biquad.spice
.include netlist/ota.spice

* The kit's logic cells carry no junction or wire capacitance, so their
* internal charges fall under the default charge tolerance and the step
* control ignores them. Their latches then flipped at clock edges, so tighten
* the tolerance to a tenth of a femtocoulomb.
.option chgtol=1e-16

* supply and bench current ramp together over 10 us
vdd vdd 0 pwl(0 0 10u {vdd})

* The run starts from zero, not from an operating point, so the bias
* source's return point follows the pin within 0.1 us until the supply has
* settled and is held from then on.
bbias_point 0 bias_point i = (v(ibias) - v(bias_point)) * (time < 12u ? 1e7 : 0)
vd vd 0 dc 0

vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 0.5u 1u)
vreset reset_source 0 pwl(0 0 5u 0 5.001u {vdd})
vtest test_source 0 0

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(vcm)
tran 10n 60u 0 20n uic
let supply = v(vdd)
let outp = v(outp) - v(vcm)
let outn = v(outn) - v(vcm)
set wr_singlescale
set wr_vecnames
let reference = v(vcm)
wrdata powerup.txt supply outp outn reference
.endc
.end
