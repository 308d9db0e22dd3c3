current_design test_ctrl

# 4 MHz, the fastest clock of the datasheet's range
set period 250.0
create_clock -name clock -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clock]

# TEST and RST_N come from the tester with no timing to CLK. TEST enters the
# two-flip-flop synchroniser, and a reset released at a clock edge leaves the
# state at NORMAL, because the next state is the reset state while the
# synchroniser holds zero. Neither gets a hold or removal check, so that hold
# repair puts no delay on one branch of the reset, and a tenth of the period
# bounds their wires instead. Both exceptions end at the flip-flops, so that
# the reset's arcs to NORM and REV stay unconstrained for their own report.
set asynchronous [get_ports {TEST RST_N}]
set_false_path -hold -from $asynchronous -to [all_registers]
set_max_delay -ignore_clock_latency [expr {0.1 * $period}] -from $asynchronous -to [all_registers]

# Outputs settle within half a period, where the test_ctrl bench samples
# them. NORM and REV change on successive edges, so this also keeps them
# both open for at least half a period between one and the other.
set_output_delay -clock clock -max [expr {0.5 * $period}] [all_outputs]
set_output_delay -clock clock -min 0 [all_outputs]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# output loads, as in the test_ctrl bench
# NORM drives four switches and two trim devices, REV four switches.
set_load 0.15 [get_ports {NORM REV}]
# TEST_BIAS drives two switches, the damping OTA, the bias tree and a buffer.
set_load 0.10 [get_ports TEST_BIAS]
# COMP_EN and KICK each drive one block's enable.
set_load 0.05 [get_ports {COMP_EN KICK}]

# The kit's Liberty sets no fanout limit, so one is set for the fanout count.
set_max_fanout 10 [current_design]

# the specification's 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
