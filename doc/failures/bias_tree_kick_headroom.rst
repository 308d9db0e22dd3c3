Bias tree kick current and headroom
===================================

The kick source was first a single pmos on the gate line of the pmos bank. Because the lower device of each cascoded unit sits in triode, a saturated copy on the same gate carried 0.87 uA instead of 0.3 uA. It also ran in moderate inversion, so at ss_cold with IKICK at 1.5 V, which leaves 120 mV across it, the current fell to 64% of its value at mid range.

The kick now has a diode of its own, five wide units fed with 0.5 uA, and three of the same units as the source. The source stays in weak inversion and keeps 97% of its mid-range current at 1.5 V in ss_cold.
