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

The devices sit in rows on one vertical axis. The first group of each row is
centred on the axis, and each later group is split in two equal halves, one
on either side of the groups before it, so that every matched group has its
centre on the axis and the units of the two halves of the circuit lie
mirrored about it. A group with no twin, such as a single device or a
mirror that must stay together, is kept whole on the side the script gives.
A group of an odd number of units that is to be split stops the script,
since its halves could not mirror. The resistors are in the lowest row,
with the two MIM capacitors of the CMFB integrator at its right, then the
NMOS rows, and the PMOS rows above in one n-well. The two capacitors of the
CMFB sense stage stand left of the input row. Each row has its own guard
ring, a substrate tap ring around the NMOS and resistor rows and an n-well
tap ring around the PMOS rows, tied in metal2 to the VSS or VDD trunk.

Between two rows runs a channel of horizontal metal2 tracks. The sources and
drains of a row rise in metal1 to the tracks above it, the gates (joined by a
metal1 strap along the gate contacts of each unit) fall to the tracks below
it, and a resistor's two ends reach the channels above and below its row. A
net that meets more than one channel, a capacitor, a guard ring or a port
has a vertical metal3 trunk right of the rows, and its tracks run to it. All
contacts and vias are the kit's.

The MIM capacitors stand side by side in banks. A bank is placed beside the
row given in the script, from the bottom of that row up, at the left or
right edge of the rows. The script checks that no row and no channel track
lies under a bank, moves a left bank further out where one would, and stops
where a right bank would cover one or where two banks share a height. The
capacitor plates reach their trunks in metal4, each route above or below its
bank so that none crosses another capacitor, and the routes of a bank left
of the rows cross the rows in metal4, above all other wiring.

A transistor's fingers, nf times mult, are shared evenly among its units in
the rows; a unit is a generated device of several fingers of the schematic's
W over nf. The rows, from the bottom, with the present sizes; the centre group of each
row comes first:

=== ============================================== =========================================
Row Devices                                        Arrangement
=== ============================================== =========================================
1   core.R1 (degeneration), adaptive.R1 and R2     one snake each, legs near 27 um: core.R1
    (sense), cmfb.R1 and R2, cmfb.R3 (trim),       in 3 legs on the axis, adaptive.R1 R2 in
    cmfb.R4 (leak); cmfb.C3 and C4 (integrator,    13, cmfb.R1 R2 in 9, cmfb.R3 in 29 and
    23 by 23 um)                                   cmfb.R4 in 57 at the left; C3 C4 at the
                                                   right
2,  core.M5, M6 (boost tails), adaptive.M19        M5 M6 in 13 two-finger units each, ABAB
3   (boost diode), core.M29 (boost_fold sink)      over two rows, a checkerboard; M19 | M29
                                                   in row 2 and M29 | M19 in row 3, one
                                                   5-finger unit each
4   core.M3, M4 (tails), M17 (IBN diode),          M3 M4 M3 M17 M4 M3 M4, 5-finger units;
    cmfb.M19, M20 (offset and integrator sinks),   cmfb.M19 M20 at the left, core.M20 at
    core.M20                                       the right
5,  core.M26, M27 (boost sinks), adaptive.M8,      ABABAB in row 5 and BABABA in row 6,
6   M9, M17, M18 (return mirrors), core.M23,       4-finger units; M8 M9 M9 M8 | M17 M18
    adaptive.M20                                   M18 M17 in both rows; core.M23 at the
                                                   left of row 5, adaptive.M20 at the right
                                                   of row 6
7,  core.M15, M16 (sinks), adaptive.M7, M16        M15 M16 in 11 two-finger units each,
8   (follower sinks), cmfb.M3 M4 M8 M7 (sense      ABAB over two rows, a checkerboard;
    tails), core.M13, M14 (cascodes), cmfb.M14,    M7 | M16 in row 7 and M16 | M7 in row 8;
    M15 (trim mirror)                              M3 M4 | M8 M7 in row 7; M13 M14 AB | AB
                                                   and cmfb.M14 M15 at the left in row 8
9   core.M1, M2 (input pair), adaptive.M15, M6     ABBA ABBA; AB | BA; AB | BA;
    (followers), adaptive.M5, M14 (sense),         M1 M2 M6B M5 | M5B M2B M6 M1B;
    cmfb.M1, M1B, M5, M5B (CMFB sense) and M2,     C1 C2 at the left
    M2B, M6, M6B (CMFB reference); cmfb.C1 and
    C2 (14 by 14 um)
10  core.M9, M10 (CMFB control) and cmfb.M9,       one-finger units, M9 M10 M9 M10 M9, cmfb.M9,
    core.M11, M12 (cascodes), core.M19 and         M10 M9 M10 M9 M10; ABAB; M19 | cmfb.M10;
    cmfb.M10, core.M21, cmfb.MD1, MD2, MX          core.M21 at the right; MD1 MX MD2 at the
    (integrator mirror), cmfb.M16, M17, M18, M22   left, M16 M18 M22 M17 at the right
    (offset mirror)
11, core.M7, M8 (fold sources), core.M18, M22      M7 M8 in 13 two-finger units each, ABAB
12  (IBP mirror), cmfb.M21 (integrator diode),     over two rows, a checkerboard; M18 | M22,
    cmfb.M13 (trim), adaptive.M1, M10 (switches)   cmfb.M21 at the left and cmfb.M13 at the
                                                   right in row 11; M1 | M10 in row 12
13, core.M24, M25 (boost fold mirror), M28 (its    two-finger units, M24 M25 M24 M25 M24 M28
14  diode)                                         M25 M24 M25 M24 M25 and its mirror image
15, adaptive.M2, M3, M4 and M11, M12, M13 (sense   one-finger units, a Latin square over the
16, mirrors)                                       three rows: M2 M3 M4 M2 | M11 M13 M12 M11,
17                                                 M3 M4 M2 M3 | M12 M11 M13 M12,
                                                   M4 M2 M3 M4 | M13 M12 M11 M13
=== ============================================== =========================================

Matching
--------

The input pair, the followers of adaptive_bias and the sense devices
adaptive.M5 and M14 are common-centroid, each group ending in dummies. The
sense devices are two units each in the schematic, so they now stand ABBA
about the axis; a group of two members of two units each is written
``{centroid 2 ...}``, since the count of the centroid pattern is the number
of AB or BA pairs. The tails, fold sources, sinks, cascodes and mirrors are
interdigitated in units of equal W and L, and netgen merges the parallel
units back into the schematic's devices. In every group split about the
axis, each device of one half of the circuit has its twin at the same
distance on the other side. The checkerboards of the sinks, the fold
sources and the boost tails are each symmetric about the axis, and the
boost sinks, the boost fold mirror and the small pairs that span two rows
(M19 and M29, adaptive.M7 and M16) swap sides from one row to the next, so
that each pair also shares its centroid across the rows.

The devices that copy the boost current all have L = 4 um and W = 2 um a
finger (adaptive.M19, core.M5, M6, M26, M27, M29), and the standard-threshold
PMOS mirror that carries it into the fold, M24 and M25 with the diode M28,
has L = 8 um; each family lies in rows of its own, the diode of the fold
mirror on the axis. The sense mirrors of adaptive_bias, three devices of
four units a side, fill a three by four Latin square on each side of the
axis, mirrored to the other side, so that M2, M3 and M4 have one centroid
along the rows and each unit faces its twin of the other side.

The CMFB's sense row holds its eight units in one group between dummies,
split about the axis so that each unit faces its twin: M1 and M1B, M5 and
M5B, M2 and M6, M6B and M2B. The sense devices of each side (M1 with M1B, M5
with M5B), the proportional pair (M2, M6) and the integral pair (M2B, M6B)
each have their centroid on the axis, so a gradient along the row neither
unbalances the sides nor shifts the split of the reference current between
the proportional and the integral path. The reference devices of one side,
M2 with M2B and M6 with M6B, lie half a unit off the axis in opposite
directions, so a linear gradient gives the two sides equal and opposite
errors, which cancel in the common-mode sum. The tail sinks
cmfb.M3, M4, M8 and M7 mirror about the axis as before.

The integrator mirror is MD1 MX MD2 and the offset mirror M16 M18 M22 M17,
each between dummies, so that the output devices sit at the centroid of the
diodes. The integrator's diode load M21 stands alone. The trim mirror
cmfb.M14 and M15 is two single units side by side between dummies;
interdigitating it needs the schematic to give each of them as two units.

A dummy is one finger of its neighbour with gate, source and drain on the
rail, so LVS drops it. Magic's flat extraction warns "device missing 1
terminal" once for each dummy, since its source and drain are one net. Where
a device's fingers do not divide among its units, the script spreads them as
evenly as they go and prints a warning, and LVS still matches; the unit
count in the rows should then be changed. No device of the present
schematics draws that warning. A device with fewer fingers than
units stops the script, since a unit is never cut in width: the kit bins its
models by the finger's width, and the drawn units must simulate as the
schematic's. The script prints the extent of each row about the axis in
build/layout/ota.log.

Resistors
---------

Each schematic resistor is one snake of the kit's generator, which Magic
extracts as one device with the schematic's model, W and L, so that the
schematic simulates what the layout holds. Magic counts the length of a
snake's bends by a rule of its own, so the script draws each snake, extracts
it alone and corrects its leg length until the extracted length is within a
few nanometres a leg of the schematic's (330.07 um for 330 um, for example).
The legs come near 27 um, a little taller than the integrator capacitors
beside them, so that the row with the 1549.2 um leak resistor reaches no
further left than the transistor rows, in an odd number so that the two
ends lie at the top and the bottom of the row. The generator's snake ends reach only local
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

The cell is 289.0 um by 305.5 um, 88,261 um2 (ota.area_um2), against 255.0
by 202.8 um (51,707 um2) before the standard-threshold boost mirror, the boost
sinks, the longer sense mirrors and the CMFB's leak resistor. Six of the
seventeen rows are new: two of the boost sinks, two of the boost fold
mirror and a third row of sense mirrors, whose 16 um long units make each
row 177 um wide, and a second row of boost tails, whose fingers are now
4 um long. The transistor rows reach from 111.0 um left of the axis to
108.2 um right of it; the trunks right of the rows take most of the
remaining width. ``taskset -c 6-7 signoff run signoff/ota.toml`` gave:

=========== ======================================================
Check       Result
=========== ======================================================
drc         no violation in the kit's KLayout deck; Magic's full
            rules were not run on this layout
lvs         94 devices, 45 nets and 12 ports match uniquely, in the
            configuration's port order
pex         7810 fF of wiring capacitance, the most of it on VSS
            (4261 fF) and VDD (3946 fF)
faults      the planted ring fault is caught by lvs
spec        ota_gm_flatness 2.717% at tt, 3.401% at ss_cold,
            5.126% at ff_hot on the extracted OTA, against 1%
=========== ======================================================

The schematic gives 2.73%, 3.398% and 5.138% (``signoff sim
signoff/ota.toml ota --corner NAME --schematic``), and the 1% aim is missed
for the cause given in the note on the choice of the sense stage. The
ss_cold figure first read 224.83% from two points of the DC sweep, which the
note on the step in the extracted sweep traces to the bench.

The filter benches simulate the project's own extraction,
build/layout/ota_extracted.spice, which layout/extract.tcl writes from a flat
copy of the cell with the parallel units merged. Its device areas and its
7.81 pF of coupling capacitance equal those of signoff's extraction (see the
note on the junction areas of the merged extraction). With the drawn OTA in
all four places, ``signoff run signoff/gigquad.toml`` gave at tt a cutoff of
488.0 kHz, a gain at 5 kHz of -0.017 dB, a CMFB phase margin of 58.7 deg
(51.4 deg at ff_hot) and an OTA Gm of 14.89 uS with 58.4 dB of DC gain and
17.55 uA of idle current. The equivalent Gm pole read by the ota bench is
28.5 MHz at tt, 42.8 MHz at ss_cold and 22.3 MHz at ff_hot, against 51.6 to
75 MHz on the schematic, so the drawn OTA's wiring roughly halves it.

The wiring capacitance of the ports in the extraction, to the rails and to
other nets together, is 76 fF on OUTP and OUTN, 35 and 32 fF on SENSE_P and
SENSE_N, and 48 and 40 fF on INP and INN; the largest internal net carries
515 fF. The internal nets of this extraction were not mapped to the
schematic's names, so their table is not given.

The planted fault, tests/faults/layout_ring_via.patch, drops the via that
ties each guard ring to its rail's metal2 feed. LVS then finds the NMOS
bodies on an untied substrate and the PMOS bodies on a floating n-well.

The layout plot, doc/plots/ota_layout.png, is drawn from the GDS by
scripts/plot_layout.py in ``make plots``.

.. image:: plots/ota_layout.png
