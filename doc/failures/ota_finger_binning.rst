Multi-finger devices simulated in another model bin than their layout
=====================================================================

The drawn OTA extracts each finger of a multi-finger device as a unit device
of the finger's width, while the schematic gave ngspice one device of the
whole width with nf fingers. The kit selects its model bin by the whole
width, so the two fall in different bins. In a single-device test at tt
(nfet_01v8, L = 2 um, 0.7 V gate, 0.9 V drain) four 1 um units drew 4.61 uA,
one 4 um device of four fingers 3.15 uA, and one 4 um device of one finger
5.41 uA. At L = 4 um, 27 units drew 17.2 uA against 20.7 uA for one device of
27 fingers. The bias tree met the same effect earlier, see the note on its
finger binning.

Every multi-finger device of ota_core, adaptive_bias and cmfb is now its unit
(the finger's width, one finger) repeated by mult, which xschem writes as
both m and mult. m multiplies the device, and mult enters the kit's mismatch
term, which divides by sqrt(l w mult), so the group keeps the spread of its
whole area. With the units, the OTA bench on the schematic moved from 2.1% to
2.1% of Gm flatness at tt, 3.5% to 4.2% at ss_cold and 2.7% to 4.1% at
ff_hot (`signoff sim signoff/gigquad.toml ota --corner C --schematic`).
