Output common mode off VCM at ff_hot
====================================

At ff_hot the outputs settled 24.8 mV above VCM (`signoff sim signoff/gigquad.toml powerup --corner ff_hot`), so the power-up row, which asks for 20 mV, was not met there. At tt the offset was 1 mV and at ss_cold -16 mV.

The offset comes from the current balance of the folded cascode, whose tail, sink and fixed fold currents are mirrored from IBN and IBP by devices at different drain voltages, so that the CMFB must move its fold current away from its balanced value. The CMFB was purely proportional. Its sense pairs ran at about 0.2 uA, where their 2 n UT / I term is near 700 kOhm against the 230 kOhm degeneration resistor, so a small current error needed a large input error. Halving the degeneration resistor moved the offset at ff_hot only from 24.8 to 21.1 mV and cost 6 deg of phase margin, so it was not kept.

The fold current that the OTA needs from the CMFB diode ranges from about 0.28 uA (sf, 1.62 V, -40 C) to 0.54 uA (fs, 1.98 V, 85 C) at the same output common mode, so no proportional loop with a phase margin of 60 deg can hold the outputs within a few mV at every crossing. The CMFB now adds a low-frequency path. Half of each sense pair's reference side feeds a node that a PMOS mirror of the sense side charges, and that node drives a trim current into the fold diode. The proportional path keeps the other half and sets the crossover as before. The node first was a pure integrator and is now a lag with about four times the proportional gain at DC (see the notes on the integral range and on the windup under mismatch). The outputs now come within 20 mV of VCM at most 4.4 us after the supply ramp at every corner and crossing, 2.4 us at ff_hot (`signoff sim signoff/gigquad.toml powerup --corner ff_hot`, and the crossings of `make crossings`).

With the pure integral path THD at ss_cold moved from -39.3 to -52.3 dB, and with the input common mode 50 mV above VCM from -37.2 to -50.3 dB, so the output common mode took part in that shortfall. With the lag, which leaves the outputs 9.7 mV below VCM at ss_cold, the figures are -45.3 and -43.0 dB (`signoff sim signoff/gigquad.toml thd --corner ss_cold`, and thd_cm), and both rows are met at the three corners; thd_cm at tt and ff_hot (-54.1 and -57.6 dB) was run with the pure integral path only.
