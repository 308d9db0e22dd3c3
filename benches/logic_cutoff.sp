test logic bench, cutoff of the model filter
.include header.spice
.include cells.spice
.include benches/logic_filter.spice

* test_ctrl held in NORMAL by tie cells
.subckt test_ctrl CLK RST_N TEST COMP_EN TEST_BIAS NORM REV KICK VDD VSS
xnorm VSS VSS VDD VDD NORM norm_low sky130_fd_sc_hd__conb_1
xcomp_en VSS VSS VDD VDD high_1 COMP_EN sky130_fd_sc_hd__conb_1
xtest_bias VSS VSS VDD VDD high_2 TEST_BIAS sky130_fd_sc_hd__conb_1
xrev VSS VSS VDD VDD high_3 REV sky130_fd_sc_hd__conb_1
xkick VSS VSS VDD VDD high_4 KICK sky130_fd_sc_hd__conb_1
.ends test_ctrl

vclock clock_source 0 0
vreset reset_source 0 0
vtest test_source 0 0

.control
pre_osdi ota.osdi
set num_threads=1
save v(outp) v(outn)
ac dec 40 1k 10meg
let gain = db(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata cutoff.txt gain
.endc
.end
