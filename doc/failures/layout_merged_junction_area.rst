Junction areas of the merged extraction
=======================================

The filter benches simulate build/layout/ota_extracted.spice, in which
layout/extract.tcl merges the parallel units of each device, because the
unmerged extraction runs the thd bench about three times slower. The first
script extracted the hierarchical GDS and let Magic merge the units. In the
first whole sign-off run with that netlist the ota bench at ss_cold stopped
with "Gm shows no phase lag at 1 MHz", and the Gm pole read at tt was 89 MHz
against 28 MHz from the extraction that signoff makes of the same layout for
signoff/ota.toml.

The merged netlist held 1656 um2 of source and drain area, counting each
instance's M, against 506 um2 in signoff's flat extraction. Extracted
hierarchically, Magic gives the whole diffusion area of a net to one device
on it (1238 um2 to one group of dummies on VSS, none to the drains of the
input pair), and its merge then writes that area on an instance whose M
multiplies it again. The fold and source nodes carried junction capacitance
that the drawn OTA does not have.

The script now flattens the cell before extraction, writes the units
unmerged and merges them itself, giving each merged instance the mean area
and perimeter of its units. The device count, the area of every device kind
and the 7.81 pF of coupling capacitance then equal those of signoff's
extraction. Every extracted figure in the documents comes from runs made
after this change.
