Snake resistors left unconnected
================================

The first build of the redrawn OTA drew each resistor as one snake of the
kit's generator, and ``signoff extract signoff/ota.toml ota`` failed with
"cap_mim_m3_1: 0 in the layout, 2 in the schematic" and 42 nets in the
layout against 37 in the schematic. In build/layout/extract/ota.spice every
resistor kept nets local to its own subcell (adaptive_R1_0/a_2564_1884# and
so on), and each MIM capacitor had both plates on one net.

The generator draws a snake's ends as poly resistor contacts, which reach
local interconnect only, while the straight device that the script drew
before also carries contacts to metal1. The script looked for the ends in
metal1, found none, and ran its stubs to points where nothing was drawn, so
every resistor floated and the two CMFB resistors no longer kept sense_a
from reference_a.

The script now looks for the ends in the poly contact layer and puts its
own contacts to metal1 on each, at least 0.17 um wide and 0.1 um inside the
end. LVS then matched (with the CMFB resistors at the width of the note on
the fixed-width resistor).
