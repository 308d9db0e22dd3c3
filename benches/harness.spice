.include netlist/gigquad.spice
.include build/test_ctrl/test_ctrl.spice

.param input_offset=0 adc_load=2p

xdut inp inn outp outn vcm ibias clk rst_n test osc_out adc_track vdd 0 gigquad

* bench supply for the digital drivers, so that their power is not counted
vdigital digital 0 {vdd}

* Bias current from VDD with the bench source's own impedance. It follows
* the supply as it ramps, because a fixed source at VDD = 0 would lift the
* pads above the supply through the junctions. The 1 MOhm returns to the
* pin's own operating point, which the 1 F capacitor holds from the
* operating point on, so that the pin gets exactly 10 uA at every corner.
bbench vdd ibias i = 10u * min(1, max(0, v(vdd) / {vdd}))
rbench ibias bias_point 1meg
cbench bias_point 0 1

* The source sits at 0.6 VDD, the nominal VCM, and follows the supply as it
* ramps. A follower of the VCM pin would close a loop through the open input
* gates that gave a false operating point with VCM below ground.
ecommon common_base 0 vdd 0 0.6
voffset common common_base {input_offset}
esource_p source_p common vd 0 0.5
esource_n source_n common vd 0 -0.5
rsource_p source_p inp 1k
rsource_n source_n inn 1k

* digital pins through kit buffers
xclock clock_source 0 0 digital digital clk sky130_fd_sc_hd__buf_2
xreset reset_source 0 0 digital digital rst_n sky130_fd_sc_hd__buf_2
xtest test_source 0 0 digital digital test sky130_fd_sc_hd__buf_2

* ADC in track mode and the tester's pin
cadc_p outp 0 {adc_load}
cadc_n outn 0 {adc_load}
ctester osc_out 0 10p
cadc_track adc_track 0 20f
