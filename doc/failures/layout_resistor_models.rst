Extracted poly resistors differ from the schematic's
====================================================

On the extracted OTA the Gm flatness at tt came out at 4.07% against 2.37% on
the schematic, and Gm at zero input at 14.69 uS against 15.05 uS. Both came
from a copy of benches/ota.sp whose instance-current lines were replaced by
the output currents (the committed bench cannot run on the extracted netlist,
see the note on the OTA bench), run with
``signoff sim signoff/ota.toml ota --corner tt`` and again with
``--schematic``. At ss_cold the two gave 11.9% and 11.7%, at ff_hot 5.0% and
7.3%.

The resistors are the cause. The schematics use the generic
sky130_fd_pr__res_high_po at any width. The kit's generators draw the
0.69 um and 0.35 um widths as the fixed-width devices, and Magic extracts them
as sky130_fd_pr__res_high_po_0p69 and _0p35, whose models carry their own
sheet and contact resistance: by the model cards, about 88 kOhm against
80.6 kOhm for each sense resistor of adaptive_bias (173 um at 0.69 um), and
about 284 kOhm against 245 kOhm for each CMFB resistor (250 um at 0.35 um).
The 1 um wide degeneration resistor extracts as the generic device, but its
four segments carry eight contact heads where the schematic has two, so it
reads about 24.3 kOhm against 22.3 kOhm, and Gm falls with it.

LVS still matches, since signoff compares no resistor bodies. The fix lies in the
schematics: use the fixed-width devices at the widths that have them, and
draw a segmented resistor as its segments in series, so that the schematic
simulates what the layout holds.

The redrawn OTA draws each resistor as one snake that extracts with the
schematic's model, W and L (see the notes on snake length and on the
fixed-width resistor), and the schematics now use the generic device at
W = 1 um for the degeneration and sense resistors. The extracted Gm
flatness then follows the schematic's within 0.04 points at tt, ss_cold and
ff_hot.
