* ota: dc transfer and open-loop gain
.include netlist/ota.spice

.param vcm_level={0.6*vdd}
* Tighten the tolerances, since solver error at the default ones swamps the slope of the output current.
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

vdd VDD 0 {vdd}
vcm VCM 0 {vcm_level}
ibn 0 IBN 1u
ibp IBP 0 1u
vadapt ADAPT_OFF 0 0

* differential drive through 1 kOhm a side
vdm drive 0 dc 0 ac 1
einp inp_source VCM drive 0 0.5
einn inn_source VCM drive 0 -0.5
rinp inp_source INP 1k
rinn inn_source INN 1k

* outputs held at VCM, the sources read the output currents
vop hold_p VCM 0
von hold_n VCM 0
* Hold through 1 Ohm, not less, since a larger conductance leaves a current residual above abstol
* and the extracted OTA at -40 C then needed gmin stepping at every point of the sweep.
rop OUTP hold_p 1
ron OUTN hold_n 1
cload_p OUTP 0 2p
cload_n OUTN 0 2p
cload OUTP OUTN 2.4p

xdut INP INN OUTP OUTN OUTP OUTN VCM IBN IBP ADAPT_OFF VDD 0 ota

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(INP) v(INN) i(vop) i(von) i(vdd)
dc vdm -0.35 0.35 0.0025
let vdiff = v(INP)-v(INN)
let iout_p = i(vop)
let iout_n = i(von)
* IBP is sunk from VDD through the OTA, so it is taken out of the supply current.
let supply = -i(vdd)-1u
wrdata ota_dc.txt vdiff iout_p iout_n supply

* transconductance phase with the outputs held
save i(vop) i(von) v(OUTP) v(OUTN)
ac dec 10 1e5 1e8
let gm_ac = (i(vop)-i(von))/2
wrdata ota_gm_ac.txt real(gm_ac) imag(gm_ac)

* open-loop gain with the outputs released into their load
alter rop 1e12
alter ron 1e12
ac dec 10 1 1e8
let gain = v(OUTP)-v(OUTN)
wrdata ota_gain_ac.txt real(gain) imag(gain)
.endc
.end
