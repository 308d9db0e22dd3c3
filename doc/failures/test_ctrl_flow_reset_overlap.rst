NORM and REV closed together at reset in the flow's netlist
===========================================================

The flow's SDC timed TEST and RST_N as inputs synchronous to CLK, with an
input delay of 50 ns at most and 0 ns at least. Against the clock tree's
latency the removal checks on RST_N then failed, and hold repair inserted
delay cells on RST_N: one ahead of every flip-flop, and one more (hold9) on
the clear inputs of the other six flip-flops, after the branch to the set
input of NORM's flip-flop. A reset in test mode therefore set NORM before it
cleared REV. With the flow's netlist converted to kit-cell SPICE in place of
the synthesised netlist, the test_ctrl bench at tt gave an overlap of
0.0597 ns, where the synthesised netlist opens REV 0.71 ns before NORM
closes. The flow's timing left the set and clear arcs untimed, so none of
its figures showed the fault.

The SDC now gives TEST and RST_N no hold or removal check
(set_false_path -hold) and bounds them with set_max_delay
-ignore_clock_latency at a tenth of the period, since both are asynchronous
and the design tolerates a reset released at a clock edge. The flow adds no
delay cell on them. The flow's timing now times the reset's paths to NORM
and REV with the set and clear arcs enabled and prints reset_break_ns, the
time by which REV falls before NORM rises, which the row flow_reset_break
holds to 0 ns at least.

================= ================= ==================
Liberty           Earlier netlist   Present netlist
================= ================= ==================
ss_n40C_1v60      -0.712 ns         0.341 ns
ss_100C_1v60      -1.676 ns         0.135 ns
ff_n40C_1v95      -0.455 ns         0.043 ns
ff_100C_1v95      -0.694 ns         0.005 ns
================= ================= ==================

Both columns are reset_break_ns from the present timing script and SDC
loads. The margin at ff_100C_1v95 is thin, and the flow's netlist has not
been simulated at transistor level since the change.
