Matching of the test current in the bias tree
=============================================

The damping OTA's test current had a sigma of about 3.5%, led by one
4 um2 half-leg of the bias tree (the design review, finding 21). IBP3 and
IBN3 each had a fixed half and a switched half of one unit and one cascode
unit each. In test mode TEST_BIAS parks the gates of the switched halves at
the rails (MIBP3_OFF and MIBN3_OFF), so the test current flows through the
fixed halves MIBP3 and MIBN3 alone, and their mismatch, not that of the
switched halves, sets its sigma.

Both halves of IBP3 and IBN3 now have four units in two parallel strings
of two in series under their cascode unit, each unit the size of the
others in the tree. A string of two units in series carries half a unit's
current, so each half keeps its current and its ratio to the input, and
the lower devices, which set most of its mismatch, have four times the gate
area and half the threshold spread. The switched halves are drawn as the
fixed halves, so that the two still track in normal mode.

The kit's models do not compose two units in series into one of twice the
length. A lone unit and two strings of two units at the same gate voltage
and 100 mV across them differ by -3.6% at 0.27 uA and by +11% at 4 nA
(nfet_01v8, W = 1 um, L = 4 um, an operating point of each in one ngspice
deck with the kit's tt models, outside the benches).
The bias_tree bench at tt on the schematic (``signoff sim
signoff/gigquad.toml bias_tree --corner tt --schematic --samples 0``) and
the test bench at tt (``signoff sim signoff/gigquad.toml test --corner tt
--samples 0``, extracted OTA) therefore moved:

===================== ============ ============
Figure                Before       Strings
===================== ============ ============
ibp3_ua               1.005        0.9693
ibn3_ua               0.9972       0.9862
halving ratio         0.5, 0.5     0.5, 0.5
bias_error            1.02%        3.55%
freq_ratio            0.979        0.9757
startup_us            16.34        16.34
amplitude_mvpp        385.8        379.3
===================== ============ ============

The other outputs of the tree did not move. Drawing the cascode units in
strings as well moved ibp3_ua to 0.9652 uA and ibn3_ua to 0.9843 uA, so each
half keeps one cascode unit.
