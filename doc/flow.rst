test_ctrl through the OpenROAD flow
===================================

test_ctrl, the test sequencer of seven flip-flops in rtl/test_ctrl.sv, goes
through the kit's stock OpenROAD flow (OpenROAD-flow-scripts on its sky130hd
platform) from the RTL to a routed layout. The flow synthesises the RTL
itself, so this layout does not use the netlist of synth/test_ctrl.tcl,
which serves the transistor benches.

Use
---

``tclsh flow/run.tcl FOLDER`` empties FOLDER and runs the flow there with
``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish`` on two
cores, with TMPDIR set to /tmp. It then loads the final database and its
parasitics in one openroad session for each of four Liberty corners
(flow/timing.tcl), with the clock propagated and the derate of
flow/constraint.sdc. Each session writes one report with four sections: the
worst setup, recovery, hold and removal paths, the worst path between
flip-flops, the slew, capacitance and fanout violations, and the reset's
paths to NORM and REV. scripts/flow_figures.tcl reads those reports and the
flow's metrics after detailed routing and at the end, and prints the
figures. The script exits non-zero when the flow or a timing session fails
or when a figure cannot be read.

The bench ``flow`` of signoff/gigquad.toml runs the script in the folder orfs
of its run folder, once, since the flow times its own corners:
``signoff sim signoff/gigquad.toml flow --corner tt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - setup_slack_ns
     - worst setup, recovery or bounded input slack of the four corners
   * - hold_slack_ns
     - worst hold or removal slack of the four corners
   * - setup_slack_CORNER_ns, hold_slack_CORNER_ns
     - the same at each corner
   * - register_setup_slack_ns
     - worst setup slack between flip-flops of the four corners
   * - reset_break_ns
     - time by which REV falls before NORM rises when RST_N falls, worst of
       the four corners
   * - reset_break_CORNER_ns
     - the same at each corner
   * - routing_violations
     - DRC count of the detailed router after its last iteration
   * - antenna_violations
     - nets that break the antenna rule after detailed routing and its
       antenna repair
   * - max_slew_violations, max_capacitance_violations, max_fanout_violations
     - pins over their limit, summed over the four corners
   * - violations
     - sum of the five counts above
   * - cells, area_um2
     - placed cells without fill, tap cells included, and their area

The specification's rows flow_setup_slack, flow_hold_slack and
flow_violations hold setup_slack_ns and hold_slack_ns to 0 ns at least and
violations to 0. The project's row flow_reset_break holds reset_break_ns to
0 ns at least.

The reset's paths are timed with the set and clear arcs of the flip-flops
enabled (sta_preset_clear_arcs_enabled), which the other checks leave off.
reset_break_ns is the earliest arrival of NORM's rise, under the early
derate, less the latest arrival of REV's fall, under the late derate, both
from a fall of RST_N. Both paths pass through the one input buffer of RST_N,
and its delay is counted early on one path and late on the other, so the
figure is pessimistic by the difference.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - the flow reads the SystemVerilog RTL through read_slang
   * - SYNTH_ARGS
     - -nofsm
     - the state codes are the output words, so every output stays a
       flip-flop
   * - CORNERS
     - slow_cold fast_cold
     - the flow repairs at the corners that gave the worst setup and the
       worst hold, not only at its typical Liberty
   * - TIMING_CORNERS
     - slow_cold slow_hot fast_cold fast_hot
     - the corners timed after the flow, each alone
   * - SLOW_COLD_LIB_FILES, SLOW_HOT_LIB_FILES
     - sky130_fd_sc_hd__ss_n40C_1v60, sky130_fd_sc_hd__ss_100C_1v60
     - slow libraries at the low supply, at both ends of the temperature
       range
   * - FAST_COLD_LIB_FILES, FAST_HOT_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95, sky130_fd_sc_hd__ff_100C_1v95
     - fast libraries at the high supply, at both ends of the temperature
       range
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold repair ends 0.1 ns above zero
   * - DIE_AREA
     - 0 0 50 50 um
     - fixed die
   * - CORE_AREA
     - 5.06 5.44 44.62 43.52 um
     - 14 rows, on the site grid of 0.46 by 2.72 um
   * - PLACE_DENSITY
     - 0.5
     -

Neither end of the temperature range is the slower for every path. At
1.60 V the cold library gives the set flip-flop's longer clock-to-output
delay (1.319 against 1.141 ns at ss_100C_1v60) and the worse setup slack,
while the hot one gives the worse hold slack and the thinner break before
make at reset (Results). So all four libraries are timed.

Everything else is the platform's default, with its power grid, tap cells,
pin layers, routing layers from met1 to met5 and OpenRCX extraction.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - clock on CLK
     - 250 ns, 0.1 ns uncertainty
     - 4 MHz, the fastest clock of the datasheet's range
   * - TEST, RST_N
     - no hold or removal check, set_max_delay -ignore_clock_latency of
       25 ns to the flip-flops
     - both are asynchronous to CLK (see below)
   * - outputs
     - output delay of 125 ns at most and 0 ns at least
     - the test_ctrl bench samples the outputs half a period after each
       edge
   * - NORM, REV
     - 150 fF load
     - four switches each, and two trim devices on NORM, as in the
       test_ctrl bench
   * - TEST_BIAS
     - 100 fF load
     - two switches, the damping OTA, the bias tree and a buffer, as in the
       test_ctrl bench
   * - COMP_EN, KICK
     - 50 fF load
     - one block's enable each, as in the test_ctrl bench
   * - inputs
     - driven by sky130_fd_sc_hd__buf_2
     -
   * - fanout
     - 10 at most
     - the kit's Liberty sets no fanout limit
   * - derate
     - set_timing_derate -early 0.95 and -late 1.05, on cell and net
       delays
     - the specification's 5% derate

TEST enters the two-flip-flop synchroniser, and RST_N is released
asynchronously. A release close to a clock edge cannot upset the sequence,
because the next state is the reset state while the synchroniser holds zero.
Neither input has a hold or removal budget that a tester gives, so hold
repair must not put delay cells on them: a delay on one branch of the reset
lets NORM rise before REV falls. The bound of a tenth of the period keeps
their wires short instead. Both exceptions end at the flip-flops, so that the
reset's arcs to the outputs stay unconstrained for their own report.

Because NORM and REV change on successive edges, the output budget of half a
period also keeps both gates open for at least half a period between one
and the other.

Results
-------

Every figure is from the run ``signoff sim signoff/gigquad.toml flow
--corner tt``, which leaves its flow in
build/signoff/gigquad.sim.flow/spec/flow/tt/orfs.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v60
     - ss_100C_1v60
     - ff_n40C_1v95
     - ff_100C_1v95
     - Limit
   * - Setup slack
     - 24.257 ns
     - 24.374 ns
     - 24.805 ns
     - 24.809 ns
     - 0 ns at least
   * - Hold slack
     - 0.588 ns
     - 0.574 ns
     - 0.105 ns
     - 0.119 ns
     - 0 ns at least
   * - Reset break before make
     - 0.341 ns
     - 0.135 ns
     - 0.043 ns
     - 0.005 ns
     - 0 ns at least
   * - Slew, capacitance and fanout violations
     - 0
     - 0
     - 0
     - 0
     - 0

The worst setup slack is that of TEST against its 25 ns bound, at the input
of the synchroniser. The worst output path, from NORM's flip-flop, has
122.213 ns of slack at ss_n40C_1v60, and the worst path between flip-flops
246.711 ns (register_setup_slack_ns). The worst hold path is the
synchroniser's, from test_meta to test_sync.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Routing violations after detailed routing
     - 0
     - 0
   * - Antenna violations after detailed routing
     - 0
     - 0, in the sum above
   * - Cells, without fill
     - 44
     -
   * - Cell area
     - 359.094 um^2, 24% of the core
     -
   * - Wire length
     - 359 um, 161 vias
     -
   * - Flow run time
     - 72 s on two cores, and a few seconds for the four timing sessions
     -

The 44 cells are the 7 flip-flops, 10 logic cells, 4 clock tree cells, 7
port buffers and 16 tap cells. No hold delay cell is inserted. NORM and REV
are driven by sky130_fd_sc_hd__buf_4 and TEST_BIAS by
sky130_fd_sc_hd__buf_2.

The reset's break before make is thin at the fast corners. At
ff_100C_1v95 NORM's set arc and output buffer take 0.476 ns under the early
derate, and REV's clear arc and output buffer 0.446 ns under the late one.
The shared input buffer of RST_N accounts for 0.024 ns of the pessimism.

Limits of the run
-----------------

The fastest Liberty of the kit's sky130_fd_sc_hd library is at 1.95 V, under
the datasheet's 1.98 V. Every corner is timed with the one parasitic
extraction that the platform's OpenRCX rules give, not with minimum and
maximum parasitics. The reset's break before make is timed in STA only: the
flow's netlist is not simulated at transistor level, and the test_ctrl bench
simulates the netlist of synth/test_ctrl.tcl. The final GDS is written but
not checked by a DRC deck in this run, and the flow's own LVS is not run.
