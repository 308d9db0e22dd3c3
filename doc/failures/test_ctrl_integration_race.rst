False sequence errors from the integration method
=================================================

The first transistor-level runs of the test_ctrl bench reported sequence
errors that the gate netlist does not have. At tt, with trapezoidal
integration and a 1 ns maximum step, NORM failed to rise on the second exit
edge, which left every output low for one cycle, and after the reset in test
mode REV rose on the same edge on which NORM fell. With Gear integration and
the default tolerance the tt run was clean, but at ss_cold and ff_hot a
flip-flop took the new value of the flip-flop feeding it on the same clock
edge (the state from test_sync at ss_cold, test_sync from test_meta at
ff_hot), so a TEST change was acted on one cycle early.

=================== =========== ============ ====== ===============
Corner              Method      Maximum step reltol sequence_errors
=================== =========== ============ ====== ===============
tt                  trapezoidal 1 ns         1e-3   5
tt                  Gear        default      1e-3   0
ss_cold             Gear        default      1e-3   5
ff_hot              Gear        default      1e-3   10
tt, ss_cold, ff_hot Gear        default      1e-4   0
=================== =========== ============ ====== ===============

The errors come from the time step across the clock edge, not from the logic.
The gate netlist, simulated in Icarus with the kit's functional cell models
against a reference model for 20000 random cycles with resets, gave no
mismatch. A tt run with trapezoidal integration and a 0.1 ns maximum step over
the whole bench, and an ff_hot run with Gear and a 0.1 ns maximum step over
the first 30.5 us, both held the expected state at each sample point. No such
reference run was made at ss_cold.

The bench now integrates with Gear at reltol=1e-4. It reports no error and no
overlap at the three corners, and one run at ss_cold with a 4 MHz clock gave
the same. The hold margin of the direct paths between flip-flops (TEST
synchroniser, and test_sync into COMP_EN) is not measured by this bench, and
is left to the timing of the flow.
