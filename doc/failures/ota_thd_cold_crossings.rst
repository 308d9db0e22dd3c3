THD at the cold crossings with low supply
=========================================

With the present OTA the thd bench gives -70.6 dB at tt, -54.0 dB at ss_cold and -62.8 dB at ff_hot, but -39.1 dB at ss_cold_low_passives and -44.5 dB at sf_cold (`signoff sim crossings/gigquad.toml thd --samples 0`, schematic), against an aim of -45 dB at every corner and crossing. HD3 and HD5 dominate and HD2 stays below -100 dB.

At ss_cold_low_passives the cold pair and the low poly raise Gm to 17.5 uS, so the peak output current is 5.2 uA against a 7 uA sink, and the OTA bench shows Gm falling 9.5% in the last 50 mV. The OTA bench holds the outputs at VCM, so it does not show the cause in place. The suspected cause, not yet shown by a run with probes, is that Gm4 and Gm1 run their emptier branch at opposite ends of node A's swing. With VDD at 1.62 V the fold node sits about 0.35 V below the supply, which leaves the PMOS cascode of a branch at the top of the swing about 0.15 V, so the droop differs between the two OTAs and cancels only in part. sf_cold, with slow PMOS devices, is the next worst case, which fits the same cause.

A sink of 8 uA with the fold raised to match reduced the droop at ss_cold_low_passives from 9.1% to 6.1% in a scratch deck of the OTA bench, and was not kept, because it adds 14 uW to a full-swing power that already stands at 244 uW against 250 uW. A fix needs more room for the PMOS cascode at 1.62 V or a Gm that moves less with the poly corner at the cold end.
