gigquad input-referred noise
.include benches/harness.spice
.include netlist/ota.spice

vdd vdd 0 {vdd}
vd vd 0 dc 0 ac 1

* reset held, so the operating point finds the logic in normal mode
vclock clock_source 0 0
vreset reset_source 0 0
vtest test_source 0 0

.control
set num_threads=1
noise v(outp, outn) vd dec 40 100 500k
setplot noise2
let in_uvrms = inoise_total * 1e6
echo "in_uvrms = $&in_uvrms"
.endc
.end
