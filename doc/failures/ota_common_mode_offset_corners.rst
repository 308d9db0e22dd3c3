Output common mode off VCM at ff_hot
====================================

At ff_hot the outputs settle 24.8 mV above VCM (`signoff sim signoff/gigquad.toml powerup --corner ff_hot`), so the power-up row, which asks for 20 mV, is not met there. At tt the offset is 1 mV and at ss_cold -16 mV.

The offset comes from the current balance of the folded cascode, whose tail, sink and fixed fold currents are mirrored from IBN and IBP by devices at different drain voltages, so that the CMFB must move its fold current away from its balanced value. The CMFB sense pairs run at about 0.1 uA, where their 2 n UT / I term is near 700 kOhm against the 230 kOhm degeneration resistor, so a small current error needs a large input error. Halving the degeneration resistor moved the offset at ff_hot only from 24.8 to 21.1 mV and cost 6 deg of phase margin, so it was not kept. A larger sense current, or mirrors whose drains sit at the voltage of their diodes, would address the cause.
