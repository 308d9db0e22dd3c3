.include netlist/gigquad.spice
* the biquad with the four OTAs as their models, fitted in the run folder
.include biquad_model.spice
.include ota_models.spice

xdut inp inn outp outn vcm ibias clk rst_n test osc_out adc_track vdd 0 gigquad

vdd vdd 0 {vdd}
vdigital digital 0 {vdd}

* bias current with the bench source's impedance about the pin's operating point
ibench vdd ibias 10u
rbench ibias bias_point 1meg
cbench bias_point 0 1

* differential source at 0.6 VDD through 1 kOhm a side
vd vd 0 dc 0 ac 1
ecommon common 0 vdd 0 0.6
esource_p source_p common vd 0 0.5
esource_n source_n common vd 0 -0.5
rsource_p source_p inp 1k
rsource_n source_n inn 1k

* digital pins through 1 kOhm and kit buffers
rclock clock_source clock_drive 1k
rreset reset_source reset_drive 1k
rtest test_source test_drive 1k
xclock clock_drive 0 0 digital digital clk sky130_fd_sc_hd__buf_2
xreset reset_drive 0 0 digital digital rst_n sky130_fd_sc_hd__buf_2
xtest test_drive 0 0 digital digital test sky130_fd_sc_hd__buf_2

* ADC in track mode and the tester's pin
cadc_p outp 0 2p
cadc_n outn 0 2p
ctester osc_out 0 10p
cadc_track adc_track 0 20f
