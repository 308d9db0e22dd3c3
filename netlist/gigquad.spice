.subckt gigquad INP INN OUTP OUTN VCM IBIAS CLK RST_N TEST OSC_OUT ADC_TRACK VDD VSS

* references
xbias IBIAS ibn1 ibn2 ibn3 ibn4 ibp1 ibp2 ibp3 ibp4 icomp kick_node kick test_bias VDD VSS bias_tree
xvcm VCM VDD VSS vcm_ref

* filter
xfilter INP INN OUTP OUTN kick_node VCM ibn1 ibp1 ibn2 ibp2 ibn3 ibp3 ibn4 ibp4 norm rev test_bias VDD VSS biquad

* test mode
xctrl CLK RST_N TEST comp_en test_bias norm rev kick VDD VSS test_ctrl
xcomp OUTP OUTN comp_en icomp comp_out VDD VSS comparator
* buf_8 gives edges of a few ns into the tester's 10 pF
xdrive comp_out VSS VSS VDD VDD OSC_OUT sky130_fd_sc_hd__buf_8
* The ADC must track while the test bias is on, because its 1 pF of
* differential load is part of CB and sets the oscillation frequency.
xtrack test_bias VSS VSS VDD VDD ADC_TRACK sky130_fd_sc_hd__buf_2

* estimated wire loads
cw_kick kick_node VSS 10f
cw_comp comp_out VSS 5f
.ends gigquad
