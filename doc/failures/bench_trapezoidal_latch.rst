Latches of test_ctrl flipped by trapezoidal ringing
===================================================

At ff, 1.62 V, 85 C with low passives, the power-up bench showed the output common mode jumping by 50 mV every few microseconds, and the test bench a start-up of 58.8 us. A probe of test_ctrl showed NORM falling and TEST_BIAS rising at falling clock edges while TEST was low, so the damping OTA kept switching to its test bias. With a largest step of 1 ns the same run held every output steady, and so it did with gear integration at the 20 ns step.

The flips came from trapezoidal integration, which rings on the stiff internal nodes of the kit's flip-flops at large steps and let a slave latch change state. The harness now sets gear integration for every bench that includes it. No latch flipped since at that crossing, and the test start-up there fell to 30 us (`signoff sim crossings/gigquad.toml test --corner ff_hot_low_supply`).
