Runaway of the boost at ss_cold_low_passives
============================================

With ss devices, 1.62 V, -40 C and low resistors and capacitors, the first cut of the filter grew exponentially near each peak of the 600 mVpp sine to 0.7 V differential, held for about 6 us and snapped back, and the thd bench gave -9.9 dB (`signoff sim crossings/gigquad.toml thd --corner ss_cold_low_passives`, schematic). The OTA bench at the same crossing gave a flatness of 123% with an output branch at zero.

The sense stage returned a copy of the whole boost into both followers' sources, to keep each follower from being starved by its sense device. The copy held each follower's current at its bias plus the current of the opposite sense device. More boost therefore lowered the opposite follower's source, which raised the drive of the sense device referred to it, which gave more boost: a positive loop whose gain came near one where the low poly raised the sense currents.

Each sense device now has its own PMOS diode, and a copy of that diode alone is turned round by an NMOS mirror and taken out of the follower node into which the same sense device's current flows. Each follower then carries a fixed current, and the sense stage is a function of the differential input alone. The same crossing now gives -39.1 dB with no runaway, the output peaking at 0.308 V with the third and fifth harmonics from the droop of Gm in the last 50 mV (see the note on the remaining THD at the cold crossings).

The redesign for bandwidth (see the note on the boost lag across the passband) sums both sense currents in one diode and returns three quarters of that sum to each follower node, so each follower again takes part of the opposite sense current and the loop of this note is back, with a gain of 0.75 squared times the ratio of each sense device's conductance to its follower's. Each follower now carries 0.6 uA at zero input (16.9 uS), and the sense devices 0.015 uA (0.38 uS) at zero and 0.046 uA (1.09 uS) on one side at 50 mV, where the other side is nearly off, so the loop gain stays under 0.001 at tt; beyond the knee one sense device is off and the loop is open. Each follower also gives up a quarter of its own sense current, a negative loop that compresses the boost and that the sense resistor's length takes into account. The thd bench at ss_cold_low_passives gives -63.8 dB on the schematic with no runaway (``signoff sim crossings/gigquad.toml thd --corner ss_cold_low_passives --schematic --samples 0``).
