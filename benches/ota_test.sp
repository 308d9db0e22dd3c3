* ota in test mode: half bias, adaptive stage off
.include netlist/ota.spice

.param vcm_level={0.6*vdd}
* Tighten the tolerances, since solver error at the default ones swamps the slope of the output current.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

vdd VDD 0 {vdd}
vcm VCM 0 {vcm_level}
ibn 0 IBN 0.5u
ibp IBP 0 0.5u
vadapt ADAPT_OFF 0 {vdd}

vdm drive 0 0
einp inp_source VCM drive 0 0.5
einn inn_source VCM drive 0 -0.5
rinp inp_source INP 1k
rinn inn_source INN 1k
vop OUTP VCM 0
von OUTN VCM 0

xdut INP INN OUTP OUTN OUTP OUTN VCM IBN IBP ADAPT_OFF VDD 0 ota

* the test resistor of the biquad, 0.1 V across it
vrt rt_top 0 0.1
xrt rt_top 0 0 sky130_fd_pr__res_high_po w=0.35 l=120

.control
set num_threads=1
save v(INP) v(INN) i(vop) i(von) i(vdd) i(vrt)
dc vdm -0.6 0.6 0.005
let vdiff = v(INP)-v(INN)
let iout = (i(vop)-i(von))/2
let gm = deriv(iout)/deriv(vdiff)
meas dc gm_test find gm at=0
meas dc iout_high find iout at=0.6
meas dc iout_low find iout at=-0.6
meas dc iout_100 find iout at=0.1
let gm_test_us = gm_test*1e6
let isat_ua = (iout_high-iout_low)/2*1e6
let linear_ratio = iout_100/(gm_test*0.1)
meas dc rt_current find i(vrt) at=0
let rt_kohm = 0.1/abs(rt_current)/1e3
let loop_gain = gm_test*rt_kohm*1e3
echo gm_test_us = $&gm_test_us
echo isat_ua = $&isat_ua
echo linear_100mv = $&linear_ratio
echo rt_kohm = $&rt_kohm
echo loop_gain = $&loop_gain
.endc
.end
