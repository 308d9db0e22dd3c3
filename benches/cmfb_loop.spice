.include benches/harness.spice
.include build/bench/biquad_probe.spice
.include netlist/ota.spice
.global inject

vdd vdd 0 {vdd}
vd vd 0 dc 0
vinject inject 0 dc 0 ac 1

* reset held, so the operating point finds the logic in normal mode
vclock clock_source 0 0
vreset reset_source 0 0
vtest test_source 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
if adc_idle > 0
  alterparam adc_load = 1f
  reset
end

* node A, driven by Gm4 and Gm1
alter e.xdut.xfilter.einject_xgm4_p gain=1
alter e.xdut.xfilter.einject_xgm4_n gain=1
alter e.xdut.xfilter.einject_xgm1_p gain=1
alter e.xdut.xfilter.einject_xgm1_n gain=1
ac dec 20 1k 1g
let node = (v(xdut.kick_node) + v(xdut.xfilter.an)) / 2
let ratio = node / (node + v(inject))
let magnitude = db(ratio)
let phase = 180 / pi * cph(ratio)
wrdata cmfb_a.txt magnitude phase

* node B, driven by Gm2 and Gm3
alter e.xdut.xfilter.einject_xgm4_p gain=0
alter e.xdut.xfilter.einject_xgm4_n gain=0
alter e.xdut.xfilter.einject_xgm1_p gain=0
alter e.xdut.xfilter.einject_xgm1_n gain=0
alter e.xdut.xfilter.einject_xgm2_p gain=1
alter e.xdut.xfilter.einject_xgm2_n gain=1
alter e.xdut.xfilter.einject_xgm3_p gain=1
alter e.xdut.xfilter.einject_xgm3_n gain=1
ac dec 20 1k 1g
let node = (v(outp) + v(outn)) / 2
let ratio = node / (node + v(inject))
let magnitude = db(ratio)
let phase = 180 / pi * cph(ratio)
wrdata cmfb_b.txt magnitude phase
.endc
