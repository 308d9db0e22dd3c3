DC gain fell with the larger fold current
=========================================

With the pair at 3 uA a side the fold carries about 10 uA a side, and the OTA's DC gain fell to 49.9 dB at tt and 47.4 dB at ss_cold (scratch deck of the ota bench, schematic), against the 50 dB of the plan. The PMOS cascode (L = 0.5 um) and the NMOS cascode (L = 1 um) no longer lifted the output resistance enough over the lower output resistance of the fold and sink devices.

The PMOS cascode went to L = 1 um and W = 16 um, so that it stays in weak inversion at 10 uA, and the NMOS cascode to L = 2 um and W = 8 um. The gain is 53.9 dB at tt, 51.0 dB at ss_cold and 55.7 dB at ff_hot (`signoff sim signoff/gigquad.toml ota --corner C`).
