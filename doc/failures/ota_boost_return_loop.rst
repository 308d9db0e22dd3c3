Runaway of the boost at ss_cold_low_passives
============================================

With ss devices, 1.62 V, -40 C and low resistors and capacitors, the first cut of the filter grew exponentially near each peak of the 600 mVpp sine to 0.7 V differential, held for about 6 us and snapped back, and the thd bench gave -9.9 dB (`signoff sim crossings/gigquad.toml thd --corner ss_cold_low_passives`, schematic). The OTA bench at the same crossing gave a flatness of 123% with an output branch at zero.

The sense stage returned a copy of the whole boost into both followers' sources, to keep each follower from being starved by its sense device. The copy held each follower's current at its bias plus the current of the opposite sense device. More boost therefore lowered the opposite follower's source, which raised the drive of the sense device referred to it, which gave more boost: a positive loop whose gain came near one where the low poly raised the sense currents.

Each sense device now has its own PMOS diode, and a copy of that diode alone is turned round by an NMOS mirror and taken out of the follower node into which the same sense device's current flows. Each follower then carries a fixed current, and the sense stage is a function of the differential input alone. The same crossing now gives -39.1 dB with no runaway, the output peaking at 0.308 V with the third and fifth harmonics from the droop of Gm in the last 50 mV (see the note on the remaining THD at the cold crossings).

The redesign for bandwidth (see the note on the boost lag across the passband) sums both sense currents in one diode and returns a copy of that sum to each follower node, so each follower again takes part of the opposite sense current and the loop of this note is back. The first redesign returned three quarters of the sum. The present revision returns the whole sum, so each sense current passes through its own follower node into the return sink, and each follower carries its standing 0.6 uA and the other side's sense current.

The loop was broken at the gates of the two return sinks (adaptive M8, M17) in a scratch deck of the ota bench with the outputs held at VCM. An inductor of 1e12 H closes the break at DC, so the operating point is kept, and a capacitor of 1 F drives the sinks' gates from an AC source, while dummies of both sinks keep the return node's load. The loop gain is the AC voltage of the return diode over that of the sinks' gates at 1 kHz, which is the change of the returned current over an injected change of it.

================================ ======= ========== ========== ======= ==========
DC differential input            0 mV    +/-150 mV  +/-300 mV  450 mV  +/-600 mV
================================ ======= ========== ========== ======= ==========
tt                               0.039   0.115      0.165      0.186   0.201
ss_cold                          0.036   0.111      0.153      0.171   0.173
ff_hot                           0.041   0.121      0.181      0.207   0.222
ss_cold_low_passives             0.037   0.131      0.186      0.208   0.209
first redesign, tt               0.032              0.254              0.648
first redesign, ss_cold          0.029              0.267              0.689
first redesign, ff_hot           0.033              0.255              0.592
first redesign, ss_cold_low_p.   0.030              0.314              0.701
================================ ======= ========== ========== ======= ==========

Inputs of either sign give the same gain. The gain is real and positive up to 100 kHz and falls by at most 12% by 1 MHz. The aims for this loop are at most 0.15 at +/-300 mV and 0.5 at 600 mV. The revision meets the second at every corner and misses the first at every corner, by 0.003 at ss_cold and up to 0.036 at ss_cold_low_passives. The design was not changed for it.

The earlier estimate of this note, under 0.001 at tt, counted only the path through the opposite follower, which closes through both sense devices and opens beyond the knee, where one of them is off. The measured gain is set by the conducting sense device's own path instead: more return current pulls its follower node down, which raises its own sense current, which comes back through the sum. The loop raises the sense stage's gain by 1/(1 - T), at most 1.23 at +/-300 mV (ss_cold_low_passives) and 1.29 at 600 mV (ff_hot), and it is part of the boost slope to which the sense resistor's length is fitted. It stays well short of the runaway at a gain of one, and the thd bench at ss_cold_low_passives gives -69.01 dB on the schematic with no runaway (``signoff sim crossings/gigquad.toml thd --corner ss_cold_low_passives --schematic --samples 0``).
