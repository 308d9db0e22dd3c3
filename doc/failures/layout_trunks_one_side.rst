Second harmonic from trunks on one side of the OTA
==================================================

With no mismatch, the thd bench on the extracted OTA gave an HD2 of
-70.4 dB at tt, -74.2 dB at ss_cold and -67.1 dB at ff_hot, and -36.9 dB
with its tone at 50 kHz at tt (``signoff sim signoff/gigquad.toml thd
--corner NAME --samples 0``), where the schematic gives -134 dB at tt. The
two halves of the drawn OTA did not carry the same wiring capacitance.
Every trunk stood right of the rows, so each net of a device left of the axis
crossed the right half of the cell in its channel to reach its trunk, and
the devices of some pairs did not face each other across the axis.

The net capacitances of signoff's extraction (``signoff extract
signoff/ota.toml ota``, which keeps the schematic's net names) showed the
cause, since the nodes of the sense stage carry little current and a few
femtofarads move their poles:

================================= ============ ============
Net, adaptive_bias or ota_core    Side P (fF)  Side N (fF)
================================= ============ ============
mirror_p and mirror_n             327.8        256.1
return_p and return_n             296.5        172.1
shift_p and shift_n               210.8        160.0
supply_p and supply_n             158.2        113.8
cmfb sense_a and sense_b          186.1        150.4
================================= ============ ============

A sense path slower on one side than on the other puts a component at the
tone's frequency into the boost, and the tail current then multiplies it
with the input into a second harmonic that grows with frequency.

The cell is now drawn as two mirror images (see OTA layout, Floorplan),
with the trunks of each half on its own side. The same nets now
differ by at most 0.2 fF, and HD2 fell to -116.3 dB at tt, -115.5 dB at
ss_cold and -115.8 dB at ff_hot, and to -77.5 dB at 50 kHz.
