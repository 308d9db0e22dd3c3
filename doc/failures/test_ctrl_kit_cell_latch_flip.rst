Held-input start-up at ff_hot turned on the extraction's element order
=======================================================================

Two clean-clone CI runs gave the test_input bench a start-up of 3.97 us at
ff_hot, with 300 mV held at the input. A third, with no change to a deck or
netlist, found no steady oscillation before TEST fell: the differential
output sat near 213 mV from 15 to 45 us and oscillated only from about
70 us, so the post script found no peaks at full amplitude and the rows
osc_ratio_held_input and osc_startup_held_input had no value. The decks of
that run differed from another build only in build/layout/ota_extracted.spice,
where Magic had written the same capacitors in another order.

The cause is a start-up that is marginal with a held input at ff_hot, where
Gm3t Rt is 1.15, so that the solver's element order decides whether the
kick starts the oscillation. It is not mended yet. The extraction script
should write its elements in a fixed order, so that every build simulates
the same netlist, and the start-up margin with a held input at ff_hot must
then be found and raised.
