Comparator delay and hysteresis of the first cut
================================================

The first comparator used 1 um long loads with a 1 uA tail. It gave 7 mV of hysteresis with the cross-coupled devices at 1.25 times the diode loads, and 95 to 100 ns of delay for a 20 mV overdrive, at the limit.

The loads were shortened to 0.5 um, which cuts the capacitance of the internal nodes by about four, and the tail was doubled to 2 uA from two diode units. The ratio of the cross-coupled devices was raised to 1.6 to restore the hysteresis, which is now 13 to 20 mV over the corners with about 36 ns of delay and at most 3.3 uA of supply current.
