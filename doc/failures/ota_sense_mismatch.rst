Filter THD across mismatch from the sense stage
===============================================

The first mismatch run of the thd bench at tt gave -56.0 to -37.6 dB over ten samples, with three samples above the -40 dB limit, while the nominal run gave -57.9 dB. Both HD2 and HD3 rose. The sense devices of adaptive_bias were 0.92 um by 2 um and the PMOS mirror of the sense sum 1 um by 2 um, so their threshold mismatch made the boost of each OTA differ by about 10% at full scale. A boost that differs between Gm4 and Gm1 no longer cancels in the loop (HD3), and one that differs between the two sides of an OTA gives HD2.

Three sizes were run, each with the same ten seeds (`signoff sim signoff/gigquad.toml thd --corner tt`, schematic).

=========================================== ================= ==================== ===================
Sense device, sum mirror, follower bias     Worst of 10 at tt Nominal at ss_cold   Gm flatness at tt
=========================================== ================= ==================== ===================
0.92/2, 1/2, 1/4 um (first cut)             -37.6 dB          -45.4 dB             1.03%
2.7/8, 4/8, 4/16 um                         -42.9 dB          -32.9 dB             2.1%
1.6/4, 2/4, 2/8 um (kept)                   -40.5 dB          -39.3 dB             2.4%
=========================================== ================= ==================== ===================

Longer sense devices match better but give less boost near full scale at ss_cold, where the output branch then falls to about 0.5 uA at 300 mV and the filter's THD rises. The kept size meets the mismatch row at tt and misses the THD row at ss_cold by 0.7 dB. The sense stage's corner spread is the cause that the note on Gm flatness across corners describes.
