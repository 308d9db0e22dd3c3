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
parasitics in one openroad session for each Liberty corner of the flow
(flow/timing.tcl), with the clock propagated and the derate of
flow/constraint.sdc, and writes report_checks for the worst setup,
recovery, hold and removal paths. scripts/flow_figures.tcl reads those
reports and the flow's metrics after detailed routing and at the end, and
prints the figures. The script exits non-zero when the flow or a timing
session fails or when a figure cannot be read.

The bench ``flow`` of signoff/gigquad.toml runs the script in the folder orfs
of its run folder, once, since the flow times its own corners:
``signoff sim signoff/gigquad.toml flow --corner tt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - setup_slack_ns
     - worst setup or recovery slack, slow and fast corners
   * - hold_slack_ns
     - worst hold or removal slack, slow and fast corners
   * - setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns
     - the same at each corner
   * - routing_violations
     - DRC count of the detailed router after its last iteration
   * - antenna_violations
     - nets that break the antenna rule after detailed routing and its
       antenna repair
   * - violations
     - sum of the two counts above
   * - cells, area_um2
     - placed cells without fill, tap cells included, and their area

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
     - slow fast
     - the flow repairs both corners, not only its typical Liberty
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_100C_1v60
     - slowest library at the low supply
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95
     - fastest library at the high supply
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

Everything else is the platform's default, with its power grid, tap cells,
pin layers, routing layers from met1 to met5 and OpenRCX extraction.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - clock on CLK
     - 250 ns (4 MHz, the fastest clock of the datasheet's range), 0.1 ns
       uncertainty
   * - TEST, RST_N
     - input delay of 50 ns at most and 0 ns at least
   * - outputs
     - output delay of 50 ns at most and 0 ns at least, 50 fF load
   * - inputs
     - driven by sky130_fd_sc_hd__buf_2
   * - derate
     - set_timing_derate -early 0.95 and -late 1.05, on cell and net
       delays

The minimum input delay of zero makes the flow add delay cells on RST_N and
TEST against the clock tree's latency.

Results
-------

Every figure is from the run ``signoff sim signoff/gigquad.toml flow
--corner tt``, which leaves its flow in
build/signoff/gigquad.sim.flow/spec/flow/tt/orfs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Limit
   * - Setup slack
     - 197.353 ns
     - 199.011 ns
     - 0 ns at least
   * - Hold slack
     - 0.494 ns
     - 0.107 ns
     - 0 ns at least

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
     -
   * - Cells, without fill
     - 47
     -
   * - Cell area
     - 399.133 um^2, 26% of the core
     -
   * - Wire length
     - 423 um, 172 vias
     -
   * - Flow run time
     - 70 s on two cores, and about a second for the two timing sessions
     -

The 47 cells are the 7 flip-flops, 10 logic cells, 4 clock tree cells, 7
port buffers, 3 hold delay cells and 16 tap cells. Hold repair after the
clock tree inserted the delay cells, two on RST_N and one on TEST.

Limits of the run
-----------------

The fastest Liberty of the kit's sky130_fd_sc_hd library is at 1.95 V, under
the datasheet's 1.98 V. Both corners are timed with the one parasitic
extraction that the platform's OpenRCX rules give, not with minimum and
maximum parasitics. The final GDS is written but not checked by a DRC deck
in this run, and the flow's own LVS is not run.
