CMFB resistors at a fixed width
===============================

cmfb.R1 and R2 are res_high_po of W = 0.35 um and L = 250 um in the
schematic. Magic extracts any high poly resistor between 0.34 and 0.36 um
wide as sky130_fd_pr__res_high_po_0p35, whose model gives about 16% more
resistance than the generic device at that size (see the note on extracted
poly resistors), so no drawing at 0.35 um simulates as the schematic. Drawn
at 0.35 um, ``signoff extract signoff/ota.toml ota`` does not tell the two
models apart.

The script now draws a generic res_high_po at a fixed width 0.01 um wider,
where Magic extracts the generic device, and prints a warning. With the
schematic as it is, ``signoff run signoff/ota.toml`` then fails LVS on the
two widths alone: "xcmfb/XR1 is res_high_po W=0.35 L=250 in the schematic
and W=0.36 L=249.97 in the layout", and the same for XR2.

The fix lies in the schematic: give cmfb.R1 and R2 W = 0.36 um and, to keep
250.1 kOhm at tt by the model card, L = 258.2 um. With that change made in
the built netlist build/xschem/cmfb.spice, the layout followed with no edit
(258.21 um extracted), and LVS matched 62 devices and 10 ports.
