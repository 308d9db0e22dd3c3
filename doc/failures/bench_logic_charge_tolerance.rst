Latches of test_ctrl flipped at large time steps
================================================

At ff, 1.62 V, 85 C with low passives, the power-up bench showed the output common mode jumping by 50 mV every few microseconds, and the test bench a start-up of 58.8 us. A probe of test_ctrl showed NORM falling and TEST_BIAS rising at clock edges while TEST was low, so the damping OTA kept switching to its test bias. With a largest step of 1 ns the same run held every output steady. Gear integration at the 20 ns step cured that run, but then at tt the NORM flip-flop was set at a rising clock edge while the test sequence held REV high, both input paths of the damping OTA closed, the oscillation collapsed at 39.5 us and start-up read 42 us.

The kit's SPICE netlists of the logic cells carry no junction or wire capacitance, so the charge on their internal nodes stays below ngspice's default charge tolerance of 10 fC and the step control does not see them switch. The test and power-up benches now set the charge tolerance to 0.1 fC. No latch has flipped since, at tt or at that crossing, the test start-up is 17.8 us at tt and 32.9 us at the crossing (`signoff sim crossings/gigquad.toml test --corner ff_hot_low_supply`), and a test run takes about 70 s instead of 60 s at tt. In the harness, and so in the thd bench with its tighter relative tolerance, the same setting made a run take more than 13 minutes instead of about 2, so the thd, power and function benches keep the default and, with trapezoidal integration, the hazard. No flip has been seen in them at the three corners. The thd and thd_cm benches have since held the clock low (the note on THD runs and the logic's clock), which removes the hazard from them. A flip at ff_hot in the held-input test later showed the tolerance alone to be short of a cure, and the kit's logic cells are now simulated from their extracted layout (the note on latches of the kit's logic cells in the held-input test).
