THD at the cold crossings with low supply
=========================================

With the OTA of the first degenerated cut the thd bench gave -70.6 dB at tt, -54.0 dB at ss_cold and -62.8 dB at ff_hot, but -39.1 dB at ss_cold_low_passives and -44.5 dB at sf_cold (`signoff sim crossings/gigquad.toml thd --samples 0`, schematic), against an aim of -45 dB at every corner and crossing. HD3 and HD5 dominated and HD2 stayed below -100 dB.

The cause first suspected was the PMOS cascode at the top of node A's swing with VDD at 1.62 V. The review of the redesigned OTA traced it instead to the CMFB's adaptive leg switch, a pfet_01v8_lvt with its source on CMFB_CONTROL, which is held below threshold at 1.62 V and -40 C. The adaptive leg then gave 0.08 of the boost instead of 0.5, the fold lacked about 2 uA a side at full swing, and the common-mode loop lost its gain. With the switch removed in a copy the same runs gave -71.5 dB at ss_cold_low_passives and -71.3 dB at sf_cold (see the note on the adaptive leg switch). The switch was then removed, and the adaptive leg itself gave way to a boost mirror of ota_core (see the note on the second harmonic across mismatch).

A sink of 8 uA with the fold raised to match had reduced the droop of Gm at ss_cold_low_passives from 9.1% to 6.1% in a scratch deck of the OTA bench. It was not kept, since it did not touch the cause and adds 14 uW at full swing.
