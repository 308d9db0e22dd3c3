Test logic
==========

test_ctrl sequences the test mode. It is a five-state machine in which each
state is its own output word, so that every output comes straight from a
flip-flop and cannot glitch. TEST is synchronised by two flip-flops on CLK,
and RST_N is asynchronous and forces NORMAL. NORM and REV are both low in
ARMED and RELEASED, and every path between NORMAL and REVERSED passes
through one of them, so the normal and reversing gates are never closed
together.

States
------

.. list-table::
   :header-rows: 1

   * - State
     - COMP_EN
     - TEST_BIAS
     - NORM
     - REV
     - KICK
     - Filter
   * - NORMAL
     - 0
     - 0
     - 1
     - 0
     - 0
     - normal mode
   * - ARMED
     - 1
     - 1
     - 0
     - 0
     - 0
     - normal gates open, comparator enabled, test bias on
   * - REVERSED
     - 1
     - 1
     - 0
     - 1
     - 0
     - damping OTA's sign reversed, test resistor across the outputs
   * - KICKED
     - 1
     - 1
     - 0
     - 1
     - 1
     - kick current into node A, oscillation
   * - RELEASED
     - 0
     - 1
     - 0
     - 0
     - 0
     - reversing gates open, comparator disabled, test bias still on

With the synchronised TEST high, NORMAL goes to ARMED, ARMED to REVERSED,
REVERSED to KICKED, KICKED stays, and RELEASED goes back to ARMED. With it
low, NORMAL stays, RELEASED goes to NORMAL and every other state goes to
RELEASED. ARMED therefore follows on the third rising clock edge after TEST
rises, and RELEASED on the third after TEST falls. While the synchroniser
holds zero the next state is NORMAL, so a reset released close to a clock
edge cannot upset the sequence.

Logic bench
-----------

The bench ``logic`` of signoff/gigquad.toml runs test_ctrl's RTL in Icarus
inside ngspice, through the d_cosim bridge, and lets it control the filter.
The filter is the chip netlist with its bias tree, VCM reference,
transmission gates, comparator, output drivers and kit capacitors and
resistors as transistors, and with each OTA as its Verilog-A model. Each
RTL output drives its net through a buf_1 cell, whose output stage matches
that of the flip-flop that drives it in the gate netlist. CLK, RST_N and
TEST come from sources through 1 kOhm and buf_2 cells. The bench first
takes the model filter's cutoff from an AC run with the logic held in
NORMAL by tie cells, then runs three transients, at 1, 0.5 and 4 MHz.

The bench runs once, at tt. Its OTA models take their parameters from the
model bench's fit in the same run (``scripts/model_bench.tcl fit``), from DC
and AC sweeps of the four extracted OTAs in place, so that Gm3 holds its
fitted curve with the sense stage off in test mode. The fit adds about two
minutes to the bench.

The transistor benches, where the filter runs with the synthesised gate
netlist of test_ctrl, and this bench with its buf and tie cells, simulate
every kit cell as signoff extracts it from the kit's layout, with its
junctions and wiring. The kit's own netlists carry no capacitance, and a
flip-flop built from them flipped at a clock edge in the held-input test at
ff_hot (the note on latches of the kit's logic cells in the held-input
test).

Cases
-----

Each case is a window of one run. TEST and RST_N change half way between
rising clock edges, apart from the short TEST pulses and the fall of RST_N
in test mode, which the table places.

.. list-table::
   :header-rows: 1

   * - Case
     - Clock
     - Stimulus
     - Must give
   * - entry
     - 1, 0.5, 4 MHz
     - TEST rises
     - NORMAL, ARMED, REVERSED, KICKED, and the oscillation
   * - exit
     - 1, 0.5, 4 MHz
     - TEST falls
     - KICKED, RELEASED, NORMAL, outputs back at VCM, OSC_OUT quiet
   * - TEST pulse between clock edges
     - 1 MHz
     - 0.3 us pulse that no rising edge samples
     - NORMAL throughout, outputs at VCM, OSC_OUT quiet
   * - TEST pulse across a clock edge
     - 1 MHz
     - 0.4 us pulse that one rising edge samples
     - one clock of ARMED, then RELEASED and NORMAL, REV never high,
       outputs back at VCM, OSC_OUT quiet
   * - TEST low for a clock during entry
     - 1 MHz
     - TEST falls for one clock after the first synchroniser edge
     - ARMED, RELEASED, then a new entry from ARMED to KICKED, and the
       oscillation
   * - reset in test mode
     - 1 MHz
     - RST_N falls a quarter period after an edge while oscillating, TEST
       falls during reset
     - NORMAL at once without a clock edge, outputs back at VCM, OSC_OUT
       quiet
   * - TEST raised in reset
     - 1 MHz
     - TEST rises while RST_N is low
     - NORMAL throughout the reset, then entry from the third edge after
       the release, and the oscillation

Every case has the first four checks below. Each check that fails counts
one in the figure ``failures``, and the bench prints it as a miss.

.. list-table::
   :header-rows: 1

   * - Check
     - Rule
   * - sequence
     - half way between rising edges the outputs show the state that a
       reference model of the RTL gives from TEST at each edge and from
       RST_N; an output between 10% and 90% of the supply is unknown
   * - order
     - the distinct states follow in the order that the case must give
   * - overlap
     - NORM and REV are never above half the supply together
   * - causes
     - every output edge comes within 10 ns after a rising clock edge or
       a fall of RST_N
   * - reset
     - the outputs show NORMAL 20 ns after each fall of RST_N
   * - start-up
     - OSC_OUT swings rail to rail in steady periods within 50 us of the
       later of the last TEST rise and the last reset release
   * - frequency
     - the steady OSC_OUT frequency lies within 0.9 to 1.1 of the model
       filter's cutoff, the window of the specification's test-mode row
   * - settled
     - OUTP and OUTN lie within 20 mV of VCM from 5 us after NORM rises
       to the end of the case
   * - quiet
     - OSC_OUT stays under 10% of the supply from 100 ns after COMP_EN
       falls to the end of the case

The checks and their measurements are in scripts/logic_checks.tcl, with
their tests in tests/test_logic_checks.tcl.

Results
-------

The run ``signoff sim signoff/gigquad.toml logic``, with the model fitted to
the extracted OTA in the same run and carrying the boost's lag, made 69
checks and gave ``failures = 0`` and ``unknown_outputs = 0``. Every check
passed. The model filter's cutoff was 453.9 kHz, 3.7% under the 471.2 kHz
of the extracted filter (``signoff sim signoff/gigquad.toml ac --corner
tt``). The bench took 4.1 minutes of CPU, the fit included.

On the schematic of the redesigned boost path, with the model's common-mode
loop weakening with the output swing and acting partly behind a pole and
the curve's fit reweighted towards its smallest largest residual,
``signoff sim signoff/gigquad.toml logic --schematic`` made the same 69
checks with no failure and no unknown output, and the model filter's cutoff
was 479.4 kHz, against 483.3 kHz for the schematic filter in the note on the
boost lag across the passband.

.. list-table::
   :header-rows: 1

   * - Case
     - Clock
     - States seen
     - Result
   * - entry
     - 1 MHz
     - NORMAL, ARMED, REVERSED, KICKED
     - steady 7.2 us after TEST, 453.7 kHz, 1.000 of the cutoff
   * - exit
     - 1 MHz
     - KICKED, RELEASED, NORMAL
     - outputs within 20 mV of VCM 1.2 us after NORMAL
   * - TEST pulse between clock edges
     - 1 MHz
     - NORMAL
     - outputs within 20 mV of VCM and OSC_OUT quiet throughout
   * - TEST pulse across a clock edge
     - 1 MHz
     - NORMAL, ARMED, RELEASED, NORMAL
     - outputs within 20 mV of VCM when NORMAL returns
   * - TEST low for a clock during entry
     - 1 MHz
     - NORMAL, ARMED, RELEASED, ARMED, REVERSED, KICKED
     - steady 5.1 us after the last TEST rise, 454.9 kHz, 1.002
   * - reset in test mode
     - 1 MHz
     - KICKED, NORMAL
     - outputs move 1.63 ns after RST_N falls, within 20 mV of VCM 1.0 us
       after NORMAL
   * - TEST raised in reset
     - 1 MHz
     - NORMAL, ARMED, REVERSED, KICKED
     - steady 7.2 us after the release, 453.5 kHz, 0.999
   * - entry
     - 0.5 MHz
     - NORMAL, ARMED, REVERSED, KICKED
     - steady 11.7 us after TEST, 454.1 kHz, 1.001
   * - exit
     - 0.5 MHz
     - KICKED, RELEASED, NORMAL
     - outputs within 20 mV of VCM 1.1 us after NORMAL
   * - entry
     - 4 MHz
     - NORMAL, ARMED, REVERSED, KICKED
     - steady 3.8 us after TEST, 454.2 kHz, 1.001
   * - exit
     - 4 MHz
     - KICKED, RELEASED, NORMAL
     - outputs within 20 mV of VCM 0.8 us after NORMAL

OSC_OUT turns steady within a few periods of the kick, while the
oscillation is still growing, because the comparator needs only a few
millivolts. With nominal parameters in place of the fit, an earlier run of
the bench gave 1.091 of the cutoff, since their limiting had no phase lag.

Reset test
----------

The testbench benches/test_ctrl_reset.sv runs the RTL in Icarus and checks
every output for X or Z, and for NORMAL's value, in reset and after it: from
power-up with nothing clocked, from KICKED with CLK at each level and TEST
at 0, 1 and X, after CLK moves during the reset, three clocks after a reset
released with TEST unknown, with RST_N asserted at a rising edge, and after
a 1 ns reset between clocks. It prints ``unknown_outputs``, which the logic
bench passes on, and ends with an error when any output is unknown or off
NORMAL's value. The RTL gives no unknown output. A copy whose state
register has no reset gives 10 unknown outputs and fails
(tests/test_logic_reset.tcl).

Planted fault
-------------

The patch tests/faults/test_ctrl_reversed_early.patch makes entry go from
NORMAL straight to REVERSED, so that REV rises on the clock edge on which
NORM falls. Synthesis still accepts it. In the fault run of ``signoff run signoff/gigquad.toml`` the logic bench
gave ``failures = 12``: the sequence and order checks of the six cases with
an entry. REV crossed half the supply 35 ps after NORM, so the overlap check
did not see it.
