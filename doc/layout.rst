OTA layout
==========

The OTA cell ``ota`` joins ota_core, adaptive_bias and cmfb in one flat
layout with device subcells, drawn by the Magic Tcl script layout/ota.tcl.
``make layout`` first assembles the schematic that LVS compares it with,
build/ota/ota.spice, from the three netlisted cells and netlist/ota.spice,
and then runs the script in batch, which writes build/layout/ota.gds. Every
device is drawn by the kit's Magic generators. The script reads everything
that follows the schematic from build/ota/ota.spice: the ports from the
``.subckt ota`` line, the nets of each instance, each transistor's W, L, nf
and mult, each resistor's W and L and each MIM capacitor's W and L. A
resized device, a changed mult or a new port is therefore redrawn by
``make`` alone. The script itself holds only the rows, the order of units in
each row, the dummies and the drawing rules, keyed by instance name (core.M1
is XM1 of ota_core).

Ports
-----

Each port is a label on its metal3 trunk at the right edge of the cell, in
the order of the ``.subckt ota`` line.

========== =====================================================
Port       Use
========== =====================================================
INP, INN   differential input, gates of the input pair, the
           sense devices and the followers
OUTP, OUTN differential output, drains of the cascodes
VCM        common-mode reference of the CMFB
IBN        bias current into the NMOS diode core.M17
IBP        bias current out of the PMOS diode core.M18
ADAPT_OFF  high turns the adaptive bias off
VDD, VSS   supply; VSS is the only net that taps the substrate
========== =====================================================

The gates of the CMFB sense devices, cmfb.M1 and M5, are drawn as the nets
that netlist/ota.spice gives the first two pins of xcmfb, today OUTP and
OUTN. Once the netlist gives the OTA the ports SENSE_P and SENSE_N and
passes them to xcmfb, the two gates become nets of their own with their own
trunks and labels, with no edit of the script. That case was built and
matched by LVS, with 12 ports, from a copy of netlist/ota.spice and of the
ports line of signoff/ota.toml changed in this way; it made the cell 2.6 um
wider.

Floorplan
---------

The devices sit in rows on one vertical axis. The first group of each row is
centred on the axis, and each later group is split in two halves, one on
either side of the groups before it, so that every matched group has its
centre on the axis and the units of the two halves of the circuit lie
mirrored about it. The resistors are in the lowest row, with the two MIM
capacitors side by side at its right, then the NMOS rows, and the PMOS rows
above in one n-well. Each row has its own guard ring, a substrate tap ring
around the NMOS and resistor rows and an n-well tap ring around the PMOS
rows, tied in metal2 to the VSS or VDD trunk.

Between two rows runs a channel of horizontal metal2 tracks. The sources and
drains of a row rise in metal1 to the tracks above it, the gates (joined by a
metal1 strap along the gate contacts of each unit) fall to the tracks below
it, and a resistor's two ends reach the channels above and below its row. A
net that meets more than one channel, a capacitor, a guard ring or a port
has a vertical metal3 trunk right of the rows, and its tracks run to it; the
capacitor plates reach their trunks in metal4, each route above or below the
capacitors so that none crosses another capacitor. All contacts and vias are
the kit's.

A transistor's fingers, nf times mult, are shared evenly among its units in
the rows; a unit is a generated device of several fingers of the schematic's
W over nf. The rows, from the bottom, with the present sizes; the centre
group of each row comes first:

=== ============================================== =========================================
Row Devices                                        Arrangement
=== ============================================== =========================================
1   core.R1 (degeneration), adaptive.R1 and R2     one snake each, core.R1 in 7 legs on the
    (sense), cmfb.R1 and R2; cmfb.C1 and C2        axis, adaptive.R1 R2 in 19 legs, cmfb.R1
    (14 by 14 um MIM)                              R2 in 15 legs; capacitors at the right
2   core.M5, M6 (boost tails), adaptive.M19        M5 M6 M19 M12 M19 M6 M5, 13-finger units
    (boost diode), cmfb.M12                        of M5 and M6, 5-finger units of the rest
3   core.M3, M4 (tails), M17 (IBN diode)           M3 M4 M3 M17 M4 M3 M4, 5-finger units
4,  core.M15, M16 (sinks)                          7 five-finger units each, ABAB over two
5                                                  rows, so that the rows form a checkerboard
6   core.M13, M14 (cascodes), adaptive.M8, M9,     ABAB; M8 M9 M9 M8 | M17 M18 M18 M17;
    M17, M18 (return mirrors), adaptive.M7, M16    AB | AB; M3 M4 | M8 M7; M23 | M20;
    (follower sinks), cmfb.M3 M4 M8 M7, core.M23   M20 at the left
    and M20, adaptive.M20
7   core.M1, M2 (input pair), adaptive.M15, M6     ABBA ABBA; AB | BA; M5 | M14;
    (followers), adaptive.M5, M14 (sense),         M1 M2 | M6 M5
    cmfb.M1 M2 M6 M5 (CMFB sense)
8   core.M9, M10 (CMFB control) and cmfb.M9,       one-finger units, M9 M10 M9 M10 M9, cmfb.M9,
    core.M11, M12 (cascodes), core.M19 and         M10 M9 M10 M9 M10; ABAB; M19 | cmfb.M10;
    cmfb.M10, core.M21 and cmfb.M11                M21 | cmfb.M11
9,  core.M7, M8 (fold sources)                     13 three-finger units each, ABAB over two
10                                                 rows, a checkerboard
11  adaptive.M2, M3, M4 and M11, M12, M13 (sense   M3 M2 M4 | M13 M11 M12; M1 | M10;
    mirrors), adaptive.M1, M10 (switches),         M18 | M22
    core.M18, M22 (IBP mirror)
=== ============================================== =========================================

Matching
--------

The input pair and the followers of adaptive_bias are common-centroid, each
group ending in dummies. The sense devices adaptive.M5 and M14 are one unit
each in the schematic (W = 1.4 um, mult = 1), so they can only stand
mirrored about the axis between dummies, not common-centroid; that needs
each of them as two units in the schematic. The tails, fold sources, sinks,
cascodes and mirrors are interdigitated in units of equal W and L, and netgen
merges the parallel units back into the schematic's devices. In every group
split about the axis, each device of one half of the circuit has its twin at
the same distance on the other side, and the checkerboards of the sinks and
fold sources are each symmetric about the axis.

A dummy is one finger of its neighbour with gate, source and drain on the
rail, so LVS drops it. Magic's flat extraction warns "device missing 1
terminal" once for each dummy, since its source and drain are one net. Where
a device's fingers do not divide among its units, the script spreads them as
evenly as they go and prints a warning, and LVS still matches; the unit
count in the rows should then be changed. A device with fewer fingers than
units stops the script, since a unit is never cut in width: the kit bins its
models by the finger's width, and the drawn units must simulate as the
schematic's.

Resistors
---------

Each schematic resistor is one snake of the kit's generator, which Magic
extracts as one device with the schematic's model, W and L, so that the
schematic simulates what the layout holds. Magic counts the length of a
snake's bends by a rule of its own, so the script draws each snake, extracts
it alone and corrects its leg length until the extracted length is within a
few nanometres a leg of the schematic's (330.04 um for 330 um, for example).
The legs come near 17 um, in an odd number so that the two ends lie at the
top and the bottom of the row. The generator's snake ends reach only local
interconnect, so the script adds the contacts to metal1.

Magic extracts a high poly resistor of 0.35, 0.69, 1.41, 2.85 or 5.73 um
width as the fixed-width device of that width, whose model differs from the
generic res_high_po. A res_high_po of the schematic at one of those widths is
therefore drawn 0.01 um wider and the script prints a warning. Today this is
the case of cmfb.R1 and R2 (W = 0.35 um), drawn at 0.36 um; LVS reports the
width until the schematic gives W = 0.36 um, with L = 258.2 um to keep the
value of 250 kOhm at tt. The note on the fixed-width resistor gives the
details.

Size and checks
---------------

The cell is 245.8 um by 186.1 um, 45,755 um2 (ota.area_um2), against 193.0
by 233.0 um before the redesign. ``signoff run signoff/ota.toml`` gave,
once with the schematic as committed and once with cmfb.R1 and R2 changed to
W = 0.36 um and L = 258.2 um in the built netlist:

=========== ======================================================
Check       Result
=========== ======================================================
drc         no violation, in the kit's KLayout deck and in Magic's
            full rules
lvs         fails on the width of cmfb.R1 and R2 only (0.35 um in
            the schematic, 0.36 um drawn); with W = 0.36 um in the
            schematic, 62 devices and 10 ports match, in the
            configuration's port order
pex         3636 fF of wiring capacitance, the most of it on VSS
            (2144 fF) and VDD (1654 fF)
faults      the planted ring fault is caught by lvs with
            W = 0.36 um in the schematic; as committed, lvs fails
            before the fault, so the faults check fails too
spec        ota_gm_flatness 2.05% at tt, 4.18% at ss_cold, 4.02% at
            ff_hot on the extracted OTA in both runs, against 1%
=========== ======================================================

The Gm flatness of the extracted OTA follows the schematic's within 0.04
points (``signoff sim signoff/ota.toml ota --corner C --schematic`` gave
2.09%, 4.17% and 4.05%), and Gm at zero input is 14.86 uS against 14.85 uS at
tt. The 1% aim is missed for the cause given in the note on the choice of
the sense stage.

The wiring capacitance of the signal nodes in the extraction with
W = 0.36 um, to the rails and to other nets together:

============================= ============
Net                           Wiring
============================= ============
OUTP, OUTN                    87, 72 fF
fold_p, fold_n                180, 180 fF
source_p, source_n            151, 147 fF
cmfb_control                  98 fF
boost                         190 fF
adaptive mirror_p, mirror_n   93, 72 fF
adaptive shift_p, shift_n     105, 98 fF
cmfb sense_a, sense_b         124, 88 fF
cmfb reference_a, reference_b 126, 91 fF
============================= ============

The schematic's wire loads (netlist/ota.spice) estimate 10 fF on each output
and 5 fF on cmfb_control and boost, so the extracted OTA is the one to trust.
OUTP carries more than OUTN, and the nets of the CMFB's side a more than
those of side b, because their tracks run further to their trunks.

The planted fault, tests/faults/layout_ring_via.patch, drops the via that
ties each guard ring to its rail's metal2 feed. LVS then finds the NMOS
bodies on an untied substrate and the PMOS bodies on a floating n-well.

The layout plot, doc/plots/ota_layout.png, is drawn from the GDS by
scripts/plot_layout.py in ``make plots``.

.. image:: plots/ota_layout.png
