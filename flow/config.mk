# the project's root, from this file's place
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = test_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT)/rtl/test_ctrl.sv
export SDC_FILE = $(ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The RTL names its state codes as the output words, and recoding them would
# put gates after the registers that could glitch NORM and REV together.
export SYNTH_ARGS = -nofsm

# Repair at the corners that gave the worst setup and the worst hold. Which
# end of the temperature range is the slower differs from cell to cell at
# these supplies, so the timing after the flow takes all four Liberty files,
# each in a session of its own.
export CORNERS = slow_cold fast_cold
export TIMING_CORNERS = slow_cold slow_hot fast_cold fast_hot
export SLOW_COLD_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export SLOW_HOT_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_COLD_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FAST_HOT_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Fixed die, with the core on the site grid of 0.46 by 2.72 um so that the
# floorplan keeps it as given.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.06 5.44 44.62 43.52
export PLACE_DENSITY = 0.5
