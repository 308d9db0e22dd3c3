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
the side of adaptive_bias whose follower has its gate on INP (adaptive.M5,
M6, M8, M21 and R1), and side b of the CMFB (cmfb.M5 to M8, R2 and C2). The right half holds their twins. The list ``twins`` in the script
pairs each device of the left half with its twin, and the script derives
from it the twin of every net; a net that no pair changes, such as boost,
IBN or cmfb_control, is shared by both halves. It stops if a pair makes one
net the twin of two others, and prints a warning if two twins differ in
size, since the halves then no longer mirror.

The devices stand in rows from the bottom: four rows of resistors, nine
NMOS rows and ten PMOS rows in one n-well. Each row is laid out from the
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
that side. The trunks of the rails, the ports, the nets on the capacitors
and the bridged nets stand in columns outside the rows. The column of a net
of the left half is the mirror image of its twin's on the right, and a shared
net has the same column on both sides; VSS and VDD stand innermost. A net
with trunks on both sides that no track joins across the axis, such as INP
and INN, whose followers sit in the other half, gets a bridge of metal2
above the top row between its two trunks. The bridges of a pair of twins run
between VDD bridges, so that each has the same length, vias and neighbours.

Every other net has its trunk among the rows, in metal3 over the devices,
at the place where its tracks need the least length beyond its pins, so
that its wiring spans little more than its pins. The place is chosen in the
left half, from the ends of the net's spans and their neighbours a trunk
pitch (1.3 um) apart, for the left net and for its twin's reflection
together, and the twin's trunk or a shared net's second trunk stands at
exactly the negated place. Two trunks among the rows that serve a channel in
common stand at least a pitch apart, and none stands nearer the axis than
1.15 um, so that a trunk and its reflection keep the pitch too. The nets
with the most spans choose first. All contacts and vias are the kit's.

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
1   core.R1 (degeneration), adaptive.R1 and R2     core.R1 on the axis, adaptive.R1 left
    (sense)                                        and R2 right
2   core.R2 (test), cmfb.R2 and R1 (sense)         core.R2 on the axis, cmfb.R2 left and
                                                   R1 right
3   cmfb.R4 (leak)                                 on the axis
4   cmfb.R3 (trim)                                 on the axis
5,  adaptive.M19 (boost diode), core.M29           one centre group a row: M5 on the left
6   (boost_fold sink), core.M5, M6 (boost tails)   and M6 on the right, 7 units of each in
                                                   row 5 and 6 in row 6, with three units of
                                                   M19 and two of M29 among them in row 5
                                                   and two and one in row 6; M19 on the axis
                                                   of row 5 and M29 on that of row 6
7   core.M3, M4 (tails), M17 (IBN diode),          M3 | M17 | M4; cmfb.M19 left, M20 right
    cmfb.M19, M20 (offset and integrator sinks)
8   core.M23 (cascode_n diode), adaptive.M8, M17   M23 on the axis; M8 M8 M9 M8 M8 M8 M8 M9
    (return mirrors), M9 (return diode)            M8 M8 on the left
9,  core.M20 (CASCODE_P sink), adaptive.M7         M20 in row 9 and adaptive.M7 in row 10,
10  (sum sink), core.M16, M15 (sinks), core.M14,   each on the axis; M16 left and M15 right,
    M13 (cascodes), cmfb.M8 M7 and M4 M3 (sense    8 units a side in row 9 and 7 in row 10;
    tails), cmfb.M14, M15 (trim mirror)            one unit of M14 a side in each row;
                                                   cmfb.M8 M7 in row 9, cmfb.M14 left and
                                                   M15 right in row 10
11, core.M16, M15 (sinks)                          M16 left and M15 right, 8 units a side in
12                                                 row 11 and 7 in row 12
13  core.M1, M2 (input pair), core.M30, M31 (test  M1 M1 M1 M1 nearest the axis, then M30,
    switches), adaptive.M5, M14 (sense),           adaptive.M6 M6 M5 M5 M6 M6, cmfb.M6 M5
    adaptive.M6, M15 (followers), cmfb.M5, M5B,    M5B M6B and adaptive.M21 on the left
    M1, M1B (CMFB sense), M6, M6B, M2, M2B (CMFB
    reference), adaptive.M21, M22 (follower
    switches)
14  core.M10, M9 (CMFB control), cmfb.M9,          M10 M10 M10 M10 M10 | cmfb.M9 | M9 M9 M9
    core.M12, M11 (cascodes), core.M19 and         M9 M9; two units of M12 a side;
    cmfb.M10, cmfb.M16, M17, M18, M22 (offset      core.M19 left and cmfb.M10 right;
    mirror)                                        M16 M18 | M22 M17
15, core.M18 and M22 on the axis, core.M8, M7      M18 in row 15, M22 in row 16; M8 left and
16, (fold sources)                                 M7 right, 9, 8 and 9 units a side in rows
17                                                 15, 16 and 17
18, core.M24, M25 (boost fold mirror), M28 (its    M24 nine times, M28 M28, M25 nine times,
19  diode), core.M21                               across the axis in row 18; M21 on the
                                                   axis of row 19
20, cmfb.MD1 MX MD2 (integrator mirror),           MD1 MX MD2 in row 20, cmfb.M21 in row 21
21, cmfb.M21 (integrator diode), cmfb.M13          and cmfb.M13 in row 22, each on the axis
22  (trim)
23  adaptive.M2 (sum diode), M3 (boost), M4        M3 M2 M4 M2 M3 | M3 | M3 M2 M4 M2 M3
    (return)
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
the schematic gives them in one half, as in the return sinks adaptive.M8
and M17 with the return diode adaptive.M9.

The shared devices are drawn on the axis or as mirrored units. The boost
tails of both sides, the boost diode adaptive.M19 and the
boost_fold sink core.M29 share one centroid on the axis over two rows, and
the sum mirror (adaptive.M2, M3 and M4) shares one in a row of its own, so
that a gradient changes the boost of both sides alike. The tails' diode
core.M17 stands between the tails, the IBP mirror core.M18 and the diode
core.M28 of the boost fold mirror between their mirrors, and cmfb.M9
between the CMFB control devices of the two folds. A unit with an odd number of fingers on the axis has its drain at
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

Changing the device list
------------------------

A new device or a new arrangement is drawn by editing four lists in the
script and nothing else:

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

The cell is 222.6 um by 373.1 um (build/layout/ota.log), 83,069 um2
(ota.area_um2). The trunks among the rows take no width of their own, and
the fixed sinks and fixed folds stand in rows of their own, so that no row
grows wider than the input row. The
transistor rows reach 89.2 um to either side of the axis, in the input row.
``taskset -c 0,1 signoff run signoff/ota.toml -j 2`` gave:

=========== ======================================================
Check       Result
=========== ======================================================
drc         no violation in the kit's KLayout deck or in Magic's full
            rules
lvs         82 devices and 12 ports match uniquely, in the
            configuration's port order
pex         4682 fF of wiring capacitance, the most of it on VSS
            (3136 fF) and VDD (2601 fF); INP and INN carry 117.1 and
            117.2 fF, OUTP and OUTN 33.8 and 35.9 fF
faults      the planted ring fault is caught by lvs
spec        ota_gm_flatness 3.258% at tt, 2.387% at ss_cold and
            4.656% at ff_hot on the extracted OTA, against 1%
=========== ======================================================

ota_gm_flatness misses its 1% aim for the cause given in the note on the
choice of the sense stage, and stands in signoff/pending.

The filter benches simulate the project's own extraction,
build/layout/ota_extracted.spice, which layout/extract.tcl writes from a flat
copy of the cell with the parallel units merged (see the note on the
junction areas of the merged extraction). With no mismatch, the extracted
OTA in all four places gave:

================================== ========== ========== ========== ==========
Figure (bench)                     tt         ss_cold    ff_hot     Schematic
================================== ========== ========== ========== ==========
CMFB phase margin (cmfb)           61.7 deg   69.1 deg   54.2 deg   64.0 deg
CMFB margin, ADC idle (cmfb_idle)  61.8 deg   69.2 deg   54.3 deg
Power-up settling (powerup)        1.06 us    6.12 us    2.22 us
Test frequency ratio (test)        1.004      1.042      0.967
Test start-up (test)               9.65 us    10.29 us   10.87 us
Test recovery (test)               5.32 us    4.92 us    5.28 us
Gm pole (ota)                      62.9 MHz   84.2 MHz   51.5 MHz   59.7 MHz
HD2 at 5 kHz (thd)                                       -128.2 dB
THD at 5 kHz (thd)                                       -73.53 dB
THD at 50 kHz (thd_50k)                                  -54.35 dB
THD at 100 kHz (thd_100k)          -41.09 dB  -41.99 dB  -40.12 dB  -43.13 dB
================================== ========== ========== ========== ==========

Each figure comes from the sign-off run, ``signoff run
signoff/gigquad.toml``, and the schematic's, at ff_hot, from ``make
schematic``. The test
frequency ratio is the oscillation frequency over the cutoff. The halves mirror, so HD2
stays far under the thd_second_harmonic row's -80 dB. The common-mode margin
at ff_hot was 43.2 deg, and thd_100k -34.7 dB, while every trunk stood in the
outer columns; the note on the common-mode margin lost to trunks outside the
rows gives the cause, the share of each group of nets and the fix. The
notes on the trunks on one side of the OTA and on tracks out of step give
the causes of the second harmonic that the halves were mirrored against.

The planted fault, tests/faults/layout_ring_via.patch, drops the vias that
tie each guard ring on both sides to its rail's metal2 feeds. LVS then finds
the NMOS bodies on an untied substrate and the PMOS bodies on a floating
n-well.

The layout plot, doc/plots/ota_layout.png, is drawn from the GDS by
scripts/plot_layout.py in ``make plots``.

.. image:: plots/ota_layout.png
