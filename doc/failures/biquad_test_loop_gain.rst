Test-mode loop gain below 1.8
=============================

The plan asks for Gm3t Rt of at least 1.8, where Gm3t is the small-signal transconductance of the damping OTA at its test bias and Rt the test resistor, so that the oscillator starts at every corner. The ota_test bench measures both at each corner: Gm3t Rt is 1.34 at tt, 1.57 at ss_cold and 1.13 at ff_hot (`signoff sim signoff/gigquad.toml ota_test --corner NAME`, figure loop_gain). At the three corners and at most crossings start-up stays within the specification's 50 us, 33 us at ff, 1.62 V, 85 C with low passives. At ss, 1.62 V, 85 C with low passives, and at fs, 1.62 V, 85 C, Gm3t Rt falls to about 1.05, the oscillation settles near 205 mVpp with unequal peaks, and the test bench finds no steady amplitude (`make crossings`, see the crossings document).

The damping OTA behaves at its test bias like a weakly inverted pair, whose output current saturates at It with a linear range It/Gm3t of 89 mV at ss_cold to 108 mV at ff_hot. For a limiter of that shape the describing function sets the differential peak near 2.0 It/Gm3t when Gm3t Rt is 1.8, so 1.8 implies about 360 to 430 mVpp, and the spread of the poly Rt against Gm3t over the corners moves Gm3t Rt by a further factor of 1.4 and the amplitude with it. The frequency ratio falls as the amplitude grows (see the note on the test amplitude), and at ff_hot it is already 0.918.

Three attempts were made. Rt of 180 kOhm raised the amplitude to 560 to 590 mVpp and the ratio fell to 0.919 at ss_cold. Rt of 150 kOhm, the present value, gives the figures above. Lowering the test bias from 0.5 uA to 0.35 and 0.25 uA in the ota_test bench narrowed It/Gm3t at ff_hot only from 107 to 100 and 94 mV, because Gm3t falls nearly as fast as It. A damping OTA whose test-mode Gm is set by a resistor of the same kind as Rt, or whose linear range at test bias is much narrower than that of a weakly inverted pair, would restore the margin. The row stands in signoff/pending.

The redesign of the boost path for bandwidth added the switch that this note asks for (see the note on the boost lag across the passband). In test mode ADAPT_OFF closes two LVT switches (core M30, M31) that put a second res_high_po of the pair resistor's size (core R2) across the pair's degeneration, so the damping OTA's linear range narrows while its saturation current stays at the test bias. With Rt of 123 kOhm, ota_test on the schematic of the present revision gives Gm3t Rt of 1.79 at tt, 1.99 at ss_cold and 1.58 at ff_hot, and 1.41 at ss_hot_low_passives, the lowest of the nine crossings, whose highest is 2.23 at ff_cold_high_passives (``signoff sim signoff/gigquad.toml ota_test --corner C --schematic --samples 0`` and the crossings configuration), against 1.29, 1.42, 1.15 and 1.07 before the switch. The test bench gives a ratio of 0.983 to 1.055 and at most 559 mVpp at the three corners, and 0.980, 413 mVpp and 10.7 us of start-up at ss_hot_low_passives. The row's 1.8 is still missed at tt, ff_hot and five of the nine crossings, and the project row test_loop_gain_minimum holds the 1.3 that start-up needs at the true bias current.
