* AP is node A's positive side, where the bias tree's kick current enters
.subckt biquad INP INN OUTP OUTN AP VCM IBN1 IBP1 IBN2 IBP2 IBN3 IBP3 IBN4 IBP4 NORM REV TEST_BIAS VDD VSS

* input gates, opened in test mode with the inputs tied to VCM
xin_p INP in_p NORM VDD VSS tgate
xin_n INN in_n NORM VDD VSS tgate
xtie_p in_p VCM TEST_BIAS VDD VSS tgate
xtie_n in_n VCM TEST_BIAS VDD VSS tgate

* integrators and feedback
xgm4 in_p in_n AP AN AP AN VCM IBN4 IBP4 VSS VDD VSS ota
xgm1 OUTN OUTP AP AN AP AN VCM IBN1 IBP1 VSS VDD VSS ota
xgm2 AP AN OUTP OUTN OUTP OUTN VCM IBN2 IBP2 VSS VDD VSS ota

* damping, its sign reversed in test mode
xnormal_p OUTN damp_p NORM VDD VSS tgate
xnormal_n OUTP damp_n NORM VDD VSS tgate
xreverse_p OUTP damp_p REV VDD VSS tgate
xreverse_n OUTN damp_n REV VDD VSS tgate
xgm3 damp_p damp_n OUTP OUTN OUTP OUTN VCM IBN3 IBP3 TEST_BIAS VDD VSS ota

* test load across the outputs
xrt_p OUTP rt_p REV VDD VSS tgate
xrt_n OUTN rt_n REV VDD VSS tgate
* about 123 kOhm keeps the oscillation near 0.4 Vpp, where its frequency stays above 0.9 of the cutoff at ff_hot
xrt rt_p rt_n VSS sky130_fd_pr__res_high_po w=0.35 l=120

* node A, floating pair with swapped plates and 2 pF to VSS on each side
* 2 x 2.96 pF, with the loads and OTAs CA is about 7.1 pF for 500 kHz
xca_p AP AN sky130_fd_pr__cap_mim_m3_1 w=38.3 l=38.3
xca_n AN AP sky130_fd_pr__cap_mim_m3_1 w=38.3 l=38.3
* 2 pF, matches node B's grounded load for the common-mode loop
xla_p AP VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xla_n AN VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* Node B carries 2 pF to VSS on each side of its own beside the ADC's, so
* that its common-mode loop stays stable while the ADC is idle.
* 2 x 0.53 pF, with both grounded loads, the gates and OTAs CB is a little under CA/2,
* so that Q stays at 0.707 at ff_hot, where the OTAs' phase lag raises it
xcb_p OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
xcb_n OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
xlb_p OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xlb_n OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* The last 0.53 pF of each side is switched off in test mode, because the
* damping OTA's limiting pulls the oscillation 5 to 7% under the natural
* frequency and the smaller CB brings it back towards the cutoff.
xtrim_cap_p OUTP trim_p sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
xtrim_cap_n OUTN trim_n sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
xtrim_switch_p trim_p NORM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xtrim_switch_n trim_n NORM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15

* estimated wire loads
cw_ap AP VSS 20f
cw_an AN VSS 20f
cw_bp OUTP VSS 30f
cw_bn OUTN VSS 30f
.ends biquad
