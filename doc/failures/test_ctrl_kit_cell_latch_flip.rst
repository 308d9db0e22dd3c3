Latches of the kit's logic cells flipped in the held-input test at ff_hot
=========================================================================

Two clean-clone CI runs gave the test_input bench a start-up of 3.97 us at
ff_hot, with 300 mV held at the input. A third, with no change to a deck or
netlist, found no steady oscillation: the post script saw the peaks fall
away at about 51.5 us, so the rows osc_ratio_held_input and
osc_startup_held_input had no value. The decks of that run differed from
another build only in build/layout/ota_extracted.spice, where Magic had
written the same elements in another order. That run's deck, rerun by
ngspice alone with test_ctrl's outputs saved, showed the NORM flip-flop set
at the rising clock edge at 51.5 us while the state held REV high, an
illegal word that the next edge turned back to ARMED, so the test sequence
ran again. After TEST fell, NORM rose at three falling clock edges in a row,
where a rising-edge flip-flop cannot change.

The cause is the hazard of the note on latches flipping at large time
steps. The kit's netlists of its logic cells carry no junction or wire
capacitance, so the charge tolerance of 0.1 fC set in the test benches
still left some internal nodes of the flip-flops unseen by the step
control, and the element order was enough to move a step onto the wrong
side of a clock edge.

The kit's logic cells are now simulated from signoff's extraction of their
own layout, with junction areas and wiring capacitance, through one
[[cell]] entry each in the sign-off configuration, and the build fails when
the synthesised test_ctrl or a deck uses a kit cell without one. The
extraction script of the OTA also sorts its devices, so that every build
simulates the same netlist. With the failing run's element order, test_input
at ff_hot now starts in 3.97 us (`signoff sim signoff/gigquad.toml
test_input --corner ff_hot`). The model bench still includes the kit's own
netlists of these cells, which is safe there since it holds the clock and
the reset.
