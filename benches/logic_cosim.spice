* test_ctrl's RTL in Icarus. Its outputs reach the filter through buf_1 cells,
* whose output stage matches that of the flip-flops that drive them in the
* gate netlist. No kit cell of the logic holds state here, so the decks keep
* ngspice's default integration and charge tolerance, which the latches of
* the kit cells need tightened in the test bench.
.subckt test_ctrl CLK RST_N TEST COMP_EN TEST_BIAS NORM REV KICK VDD VSS
acapture [CLK RST_N TEST] [clock_bit reset_bit test_bit] capture
alogic [clock_bit reset_bit test_bit] [comp_en_bit test_bias_bit norm_bit rev_bit kick_bit] logic
arelease [comp_en_bit test_bias_bit norm_bit rev_bit kick_bit] [comp_en_in test_bias_in norm_in rev_in kick_in] release
xcomp_en comp_en_in VSS VSS VDD VDD COMP_EN sky130_fd_sc_hd__buf_1
xtest_bias test_bias_in VSS VSS VDD VDD TEST_BIAS sky130_fd_sc_hd__buf_1
xnorm norm_in VSS VSS VDD VDD NORM sky130_fd_sc_hd__buf_1
xrev rev_in VSS VSS VDD VDD REV sky130_fd_sc_hd__buf_1
xkick kick_in VSS VSS VDD VDD KICK sky130_fd_sc_hd__buf_1

* pins of the seven flip-flops by the typical Liberty
cclock CLK VSS 12.5f
creset RST_N VSS 25f
ctest TEST VSS 2f

* An unknown output of the RTL leaves its buffer input at half the supply,
* where the checks see it. The delay is the flip-flops' clock to output.
.model capture adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic d_cosim simulation="ivlng" sim_args=["test_ctrl.vvp"] delay=300p
.model release dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends test_ctrl
