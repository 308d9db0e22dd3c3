gigquad input-referred noise
.include benches/harness.spice
.include netlist/biquad.spice
.include netlist/ota.spice

vdd vdd 0 {vdd}
vd vd 0 dc 0 ac 1

* The noise analysis gives the transistors internal source and drain nodes,
* some behind 1 kS, and with the default solver settings the operating point
* failed every stepping and came from ngspice's transient fallback. A larger
* relative pivot threshold keeps the factorisation stable there (1e-2 was
* still too small at tt with the drawn OTA), and the last gmin step needs
* more than the default 100 iterations, up to 2000 at the crossings with high
* passives at 85 C, where 500 fell back to the transient operating point.
.option pivrel=1e-1 itl1=2000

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
