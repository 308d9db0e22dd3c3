Fold sources stole signal current
=================================

In the first full OTA the fold sources sat with 0.21 V across them and the CMFB-controlled fold had L = 0.5 um. Their output resistance was near 115 kOhm against the 7 kOhm at the PMOS cascode source, so about 6% of the signal current stayed in the fold node. Gm came out at 12.6 uS instead of 14.5 uS, and the loss grew where one output branch falls to 1 uA, which drooped Gm by 22% at 300 mV.

The PMOS cascode bias diode was lengthened to L = 10 um, which leaves 0.35 V across the fold. The fold was split into a fixed part of 5.4 uA mirrored from IBP at L = 4 um and a CMFB-controlled part of 2 uA at L = 3 um, so the CMFB still controls a small and fast device. The NMOS cascode bias diode went from L = 8 um to 20 um to lift the sinks out of triode.
