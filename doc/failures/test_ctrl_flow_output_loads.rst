Flow's output buffers over their slew and capacitance limits
============================================================

The flow's SDC put 50 fF on every output, while the test_ctrl bench loads
NORM and REV with 150 fF and TEST_BIAS with 100 fF. The flow sized the
output buffers for 50 fF (sky130_fd_sc_hd__clkdlybuf4s15_1). Timed with the
bench's loads at ss_n40C_1v60, the buffers of NORM, REV and TEST_BIAS broke
the Liberty's 1.5 ns maximum transition with 2.96, 2.95 and 1.99 ns, and
their maximum capacitance of 0.08 pF. The flow's figures counted only
routing and antenna violations, so the flow still printed no violation.

The SDC now gives each output the load of the bench, with its reason. The
flow drives NORM and REV with sky130_fd_sc_hd__buf_4 and TEST_BIAS with
sky130_fd_sc_hd__buf_2, and the violations figure adds the maximum slew,
capacitance and fanout violations at each of the four timed Liberty
corners. The present run has none.
