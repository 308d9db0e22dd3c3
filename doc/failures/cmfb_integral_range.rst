Integral path of the CMFB out of range and too fast
===================================================

The first integral path split each reference side three to one, so that the proportional path kept three quarters of its current, and drove the trim device with no degeneration from a 1 pF integrator. It held the outputs within 1 mV at tt, ss_cold and ff_hot, but at the crossings two faults showed up. At sf, 1.62 V, -40 C the fold needs only 0.28 uA from its diode, less than the proportional current alone, so the trim current fell to zero and the outputs stayed 31 mV above VCM. At fs, 1.98 V, 85 C the integral path crossed the proportional one near 100 kHz and the phase margin of node A fell to 56.6 deg, against the 60 deg of the plan (runs of the cmfb and powerup benches at those crossings).

The reference side is now split in half, and a fixed 0.1 uA from a tail copy is taken off the proportional current, so that the trim current sat between 0.17 uA (sf_cold) and 0.39 uA (fs_hot). A 690 kOhm poly resistor in the source of the trim device sets its transconductance near 1.2 uS whatever its current, which puts the integral crossover near 150 kHz with 2.2 pF of integrator. The integrator capacitor is split between the two rails, so that at power-up the node starts near mid-supply rather than at a rail, and the outputs settle in at most 4.4 us after the supply ramp. The phase margin is now at least 62.5 deg at every corner and crossing in both ADC states (see the crossings document).
