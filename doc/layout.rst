OTA layout
==========

The OTA cell ``ota`` joins ota_core, adaptive_bias and cmfb in one flat
layout with device subcells, drawn by the Magic Tcl script layout/ota.tcl.
It is two mirror images about a vertical axis: every device, dummy and route
of the left half has its reflection on the right, with its twin in place of
each device and each net. ``make layout`` first assembles the schematic that
LVS compares it with, build/ota/ota.spice, from the three netlisted cells
and netlist/ota.spice, and then runs the script in batch, which writes
build/layout/ota.gds. Every device is drawn by the kit's Magic generators.
The script reads everything that follows the schematic from
build/ota/ota.spice: the ports from the ``.subckt ota`` line, the nets of
each instance, each transistor's W, L, nf and mult, each resistor's W and L
and each MIM capacitor's W and L. A resized device, a changed mult or a new
port is therefore redrawn by ``make`` alone. The script itself holds only the
rows, the twins, the order of units in each row, the dummies and the drawing
rules, keyed by instance name (core.M1 is XM1 of ota_core).

Ports
-----

Each port is a label on the top end of a metal3 trunk beside the rows. INP,
OUTN and SENSE_N are labelled on the left, INN, OUTP and SENSE_P on the
right, and the shared ports on the right.

================== =====================================================
Port               Use
================== =====================================================
INP, INN           differential input, gates of the input pair, the
                   sense devices and the followers
OUTP, OUTN         differential output, drains of the cascodes
SENSE_P, SENSE_N   common-mode sense inputs of the CMFB, gates of
                   cmfb.M1, M1B and M5, M5B; the filter ties them to
                   OUTP and OUTN
VCM                common-mode reference of the CMFB
IBN                bias current into the NMOS diode core.M17
IBP                bias current out of the PMOS diode core.M18
ADAPT_OFF          high turns the adaptive bias off
VDD, VSS           supply; VSS is the only net that taps the substrate
================== =====================================================

Floorplan
---------

The left half holds the devices of the INP side: core.M1 with the source,
fold and sink nodes that it drives (source_p, fold_n, sink_n) and OUTN,
the sense path of adaptive_bias whose sense device has its gate on INP
(adaptive.M1 to M9 and R1), and side b of the CMFB (cmfb.M5 to M8, R2 and
C2). The right half holds their twins. The list ``twins`` in the script
pairs each device of the left half with its twin, and the script derives
from it the twin of every net; a net that no pair changes, such as boost,
IBN or cmfb_control, is shared by both halves. It stops if a pair makes one
net the twin of two others, and prints a warning if two twins differ in
size, since the halves then no longer mirror.

The devices stand in rows from the bottom: three rows of resistors, eight
NMOS rows and eight PMOS rows in one n-well. Each row is laid out from the
axis outward. Its centre group straddles the axis and must read the same
from either end with each unit replaced by its twin; the script stops
otherwise. Every later group is written for the left half only and placed
further out than the groups before it, and the script places its mirror
image on the right, each unit replaced by its twin and flipped, at exactly
the negated position. A shared device stands either on the axis or as
units on both sides. The list ``pairs`` names shared devices of one size
that face each other across the axis, such as the integrator mirror's
diodes cmfb.MD1 and MD2, whose nets are shared; their routes mirror in
geometry but not in net.

Between two rows runs a channel of horizontal metal2 tracks. The sources and
drains of a row rise in metal1 to the tracks above it, the gates (joined by a
metal1 strap along the gate contacts of each unit, with its pin in the
middle of the unit) fall to the tracks below it, and a resistor's two ends
reach the channel beside them. A net of one half never crosses the axis: its
pins on either side run to a trunk on that side. A shared net with pins on
both sides, or on the unit that straddles the axis, crosses the axis on a
track of its own, which is held as far out on both sides. The tracks of the
two halves are assigned next, by the left edge rule counted outward from the
axis, in the same order on both sides, and shared nets that reach one side
only take the remaining tracks.

A net reached twice on one side, or a port, has a vertical metal3 trunk on
that side, in a column outside the rows. The column of a net of the left
half is the mirror image of its twin's on the right, and a shared net has
the same column on both sides; VSS and VDD stand innermost. A net with
trunks on both sides that no track joins across the axis, such as INP and
INN, whose followers sit in the other half, gets a bridge of metal2 above
the top row between its two trunks. The bridges of a pair of twins run
between VDD bridges, so that each has the same length, vias and neighbours.
All contacts and vias are the kit's.

The MIM capacitors stand in two banks below the rows, cmfb.C3 and C2 left of
the axis from the inside out and C4 and C1 right of it, the left bank
flipped, so that each plate strip faces the trunks of its own side. The
plates reach their trunks in metal4, each route above or below its bank so
that none crosses another capacitor. Each row has its own guard ring, a
substrate tap ring around the NMOS and resistor rows and an n-well tap ring
around the PMOS rows, tied in metal2 on both sides to the VSS or VDD trunks.

A transistor's fingers, nf times mult, are shared evenly among its units in
the rows; a unit is a generated device of several fingers of the schematic's
W over nf. The rows, from the bottom, with the present sizes; the centre
group of each row comes first, and a bar stands for the axis:

=== ============================================== =========================================
Row Devices                                        Arrangement
=== ============================================== =========================================
1   core.R1 (degeneration), adaptive.R1 and R2     core.R1 in 4 legs on the axis,
    (sense), cmfb.R1 and R2                        adaptive.R1 R2 in 13 and cmfb.R1 R2 in 9
                                                   legs, ``cmfb.R2 adaptive.R1 | core.R1 |
                                                   adaptive.R2 cmfb.R1``
2   cmfb.R4 (leak)                                 58 legs on the axis
3   cmfb.R3 (trim)                                 28 legs on the axis
4,  adaptive.M19 (boost diode), core.M29           one-finger units of M19 and M29 on the
5   (boost_fold sink), core.M5, M6 (boost tails)   axis, M19 M29 M19 M29 M19 | M19 M29 M19
                                                   M29 M19 in row 4 and the same with M19
                                                   and M29 swapped in row 5; M5 left and M6
                                                   right in two-finger units, 7 a side in
                                                   row 4 and 6 in row 5
6   core.M3, M4 (tails), M17 (IBN diode),          M3 M3 M3 | M17 | M4 M4 M4, five-finger
    cmfb.M19, M20 (offset and integrator sinks)    units; cmfb.M19 left, M20 right
7,  core.M23 and adaptive.M20 on the axis,         M23 in row 7 and adaptive.M20 in row 8;
8   core.M26, M27 (boost sinks), adaptive.M8, M9   M26 left and M27 right in 4-finger units,
    and M17, M18 (return mirrors)                  3 a side in each row; M8 M9 M9 M8 and
                                                   M9 M8 M8 M9 on the left
9,  core.M20 on the axis, core.M16, M15 (sinks),   M20 in row 9; M16 left and M15 right in
10  core.M14, M13 (cascodes), adaptive.M7, M16     two-finger units, 6 a side in row 9 and
    (follower sinks), cmfb.M8 M7 and M4 M3 (sense  5 in row 10; one unit of M14 and of
    tails), cmfb.M14, M15 (trim mirror)            adaptive.M7 a side in each row; cmfb.M8
                                                   M7 in row 9, cmfb.M14 left and M15 right
                                                   in row 10
11  core.M1, M2 (input pair), adaptive.M5, M14     M1 M1 M1 M1 nearest the axis, then
    (sense), adaptive.M6, M15 (followers),         adaptive.M5 (2 units), adaptive.M6
    cmfb.M5, M5B, M1, M1B (CMFB sense) and M6,     (4 units), cmfb.M6 M5 M5B M6B on the left
    M6B, M2, M2B (CMFB reference)
12  core.M10, M9 (CMFB control), cmfb.M9,          M10 M10 M10 M10 M10 | cmfb.M9 | M9 M9 M9
    core.M12, M11 (cascodes), core.M19 and         M9 M9, one-finger units; two units of M12
    cmfb.M10, cmfb.M16, M17, M18, M22 (offset      a side; core.M19 left and cmfb.M10
    mirror)                                        right; M16 M18 | M22 M17
13, core.M18 and M22 on the axis, core.M8, M7      M18 in row 13, M22 in row 14; M8 left and
14  (fold sources), adaptive.M1, M10 (switches)    M7 right in two-finger units, 7 a side in
                                                   row 13 and 6 in row 14; adaptive.M1 left
                                                   and M10 right in row 14
15, core.M24, M25 (boost fold mirror), M28 (its    M24 M24 M24 M24 M24 | M28 | M25 M25 M25
16  diode), core.M21                               M25 M25 in two-finger units, M28 in one of
                                                   four; M21 on the axis of row 16 with five
                                                   units of M24 and M25 a side
17, cmfb.MD1 MX MD2 (integrator mirror),           MD1 | MX | MD2, cmfb.M21 and cmfb.M13 on
18, cmfb.M21 (integrator diode), cmfb.M13          the axis of rows 17 to 19; adaptive.M2,
19  (trim), adaptive.M2, M3, M4 and M11, M12,      M3 and M4 a Latin square on the left,
    M13 (sense mirrors)                            M2 M3 M4 M2, M3 M4 M2 M3, M4 M2 M3 M4,
                                                   and its mirror image on the right
=== ============================================== =========================================

Matching
--------

The two halves are mirror images, so that each node of one half has the
same devices, junctions, wiring and neighbours as its twin, and a signal
sees the same delay on both sides of the sense path. The pairs that set the
offset (the input pair, the tails, the fold sources, the sinks and the
cascodes) therefore no longer share a centroid: the units of one device lie
together in one half, nearest the axis for the input pair, and a gradient
across the axis appears as an offset. Each group of one half ends in
dummies, and its units are interdigitated with the devices they copy where
the schematic gives them in one half, as in the return mirrors
adaptive.M8 and M9 and the sense mirrors.

The shared devices are drawn on the axis or as mirrored units. The boost
diode adaptive.M19 and the boost_fold sink core.M29 share one centroid on
the axis over two rows, the tails' diode core.M17 stands between the tails,
the IBP mirror core.M18 and the diode core.M28 of the boost fold mirror
between their mirrors, and cmfb.M9 between the CMFB control devices of the
two folds. A unit with an odd number of fingers on the axis has its drain at
one end and its source at the other, so its shared nets cross the axis and
only shared nets are out of mirror there.

A dummy is one finger of its neighbour with gate, source and drain on the
rail, so LVS drops it. Magic's flat extraction warns "device missing 1
terminal" once for each dummy, since its source and drain are one net. Where
a device's fingers do not divide among its units, the script spreads them as
evenly as they go and prints a warning, and LVS still matches; the unit
count in the rows should then be changed. No device of the present
schematics draws that warning. A device with fewer fingers than units stops
the script, since a unit is never cut in width: the kit bins its models by
the finger's width, and the drawn units must simulate as the schematic's.
The script prints the extent of each row about the axis in
build/layout/ota.log.

A new device list
-----------------

The adaptive bias and the boost devices of ota_core (adaptive.M1 to M20,
core.M5, M6 and M24 to M29) are to change. A new list is drawn by editing
four lists in the script and nothing else:

============== ==========================================================
List           What to edit
============== ==========================================================
``twins``      each new device of the left half with its twin, left first
``pairs``      shared devices of one size that are to face each other
``rows``       the groups of each row: a new row, or a centre group and
               left groups in a row of its kind, with the unit counts
``capacitors`` the left bank, from the axis outward, if capacitors change
============== ==========================================================

Every device of the netlists must have a place: the script stops on a
device that is missing, placed twice over its fingers, or in a row of the
wrong kind, and on a centre group that is not its own mirror image. The
side of a net, its trunks and its tracks follow from the pins, so no route
is written by hand.

Resistors
---------

Each schematic resistor is one snake of the kit's generator, which Magic
extracts as one device with the schematic's model, W and L, so that the
schematic simulates what the layout holds. Magic counts the length of a
snake's bends by a rule of its own, so the script draws each snake, extracts
it alone and corrects its leg length until the extracted length is within a
few nanometres a leg of the schematic's (329.97 um for 330 um, for example).
The legs come near 27 um. A resistor on the axis has an even number of legs,
so that both its ends lie at the bottom of the row at mirrored places; the
degeneration resistor core.R1 puts source_p, a net of the left half, at its
left end. A resistor with a twin has an odd number, its two ends at the top
and the bottom of the row. The generator's snake ends reach only local
interconnect, so the script adds the contacts to metal1. The legs are kept
on a 10 nm grid, since the generator draws a leg that ends on an odd 5 nm
step longer (see the note on snake length).

Magic extracts a high poly resistor of 0.35, 0.69, 1.41, 2.85 or 5.73 um
width as the fixed-width device of that width, whose model differs from the
generic res_high_po. A res_high_po of the schematic at one of those widths is
therefore drawn 0.01 um wider and the script prints a warning. No resistor of
the present schematics is at such a width: cmfb.R1 to R4 are 0.36 um
wide, as the note on the fixed-width resistor asked.

Size and checks
---------------

The cell is 357.3 um by 356.5 um (build/layout/ota.log), 127,345 um2
(ota.area_um2), against
289.0 by 305.5 um (88,261 um2) before the halves were mirrored. The trunks
of both sides, the bridges and the two rows that hold the trim and leak
resistors on the axis take the difference. The transistor rows reach 131.8
um to either side of the axis. ``taskset -c 4,5 signoff run
signoff/ota.toml -j 2`` gave:

=========== ======================================================
Check       Result
=========== ======================================================
drc         no violation in the kit's KLayout deck or in Magic's full
            rules
lvs         94 devices, 45 nets and 12 ports match uniquely, in the
            configuration's port order
pex         8315 fF of wiring capacitance, the most of it on VSS
            (5060 fF) and VDD (4447 fF); INP and INN carry 141.2 and
            141.4 fF, OUTP and OUTN 52.4 and 56.2 fF
faults      the planted ring fault is caught by lvs
spec        ota_gm_flatness 2.711% at tt, 3.404% at ss_cold,
            5.12% at ff_hot on the extracted OTA, against 1%
=========== ======================================================

Before the halves were mirrored the same row gave 2.717%, 3.401% and
5.126%, and it misses its 1% aim for the cause given in the note on the
choice of the sense stage. INP and INN carry 141 fF each against 48 and
40 fF before, since each has a trunk on both sides joined by a bridge, and
the filter's cutoff at tt moved from 473.0 to 468.7 kHz (``signoff sim
signoff/gigquad.toml ac --corner tt --samples 0``, extracted OTA).

The filter benches simulate the project's own extraction,
build/layout/ota_extracted.spice, which layout/extract.tcl writes from a flat
copy of the cell with the parallel units merged (see the note on the
junction areas of the merged extraction). With no mismatch, the thd bench
gives, on the extracted OTA in all four places:

============================== ============ ============ ============
Run                            tt           ss_cold      ff_hot
============================== ============ ============ ============
HD2, halves mirrored           -116.3 dB    -115.5 dB    -115.8 dB
THD, halves mirrored           -70.19 dB    -67.71 dB    -69.50 dB
HD2, before                    -70.4 dB     -74.2 dB     -67.1 dB
THD, before                    -66.90 dB    -66.87 dB    -64.46 dB
============================== ============ ============ ============

Each figure comes from ``signoff sim signoff/gigquad.toml thd --corner NAME
--samples 0``. With the tone at 50 kHz (``signoff sim signoff/gigquad.toml
thd_50k --corner tt --samples 0``) HD2 is -77.5 dB against -36.9 dB before,
and THD -15.8 dB against -15.6 dB, which the lag of the boost path sets
through its odd harmonics. The notes on the trunks on one side of the OTA
and on tracks out of step give the cause and the fix.

The planted fault, tests/faults/layout_ring_via.patch, drops the vias that
tie each guard ring on both sides to its rail's metal2 feeds. LVS then finds
the NMOS bodies on an untied substrate and the PMOS bodies on a floating
n-well.

The layout plot, doc/plots/ota_layout.png, is drawn from the GDS by
scripts/plot_layout.py in ``make plots``.

.. image:: plots/ota_layout.png
