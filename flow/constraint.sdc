current_design test_ctrl

# 4 MHz, the fastest clock of the datasheet's range
set period 250.0
create_clock -name clock -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clock]

# TEST and RST_N come from the tester, timed to CLK. Give them a fifth of
# the period and no hold budget, so that hold repair covers a change right at
# the clock edge.
set inputs [list [get_ports TEST] [get_ports RST_N]]
set_input_delay -clock clock -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clock -min 0 $inputs
set_output_delay -clock clock -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clock -min 0 [all_outputs]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# NORM drives four switches and two trim devices of the biquad, estimated at 50 fF
set_load 0.05 [all_outputs]

# the specification's 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
