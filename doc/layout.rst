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
W over nf. The rows, from the bottom, with the present sizes; the centre
group of each row comes first:

=== ============================================== =========================================
Row Devices                                        Arrangement
=== ============================================== =========================================
1   core.R1 (degeneration), adaptive.R1 and R2     one snake each, legs near 23 um: core.R1
    (sense), cmfb.R1 and R2, cmfb.R3 (trim);       in 5 legs on the axis, adaptive.R1 R2 in
    cmfb.C3 and C4 (integrator, 23 by 23 um)       15, cmfb.R1 R2 in 11, cmfb.R3 in 33 at
                                                   the left; C3 C4 at the right
2   core.M5, M6 (boost tails), adaptive.M19        M5 M6 M19 M12 M19 M6 M5, 13-finger units
    (boost diode), cmfb.M12                        of M5 and M6, 5-finger units of the rest
3   core.M3, M4 (tails), M17 (IBN diode),          M3 M4 M3 M17 M4 M3 M4, 5-finger units;
    cmfb.M19 (offset sink)                         cmfb.M19 at the right
4,  core.M15, M16 (sinks)                          7 five-finger units each, ABAB over two
5                                                  rows, so that the rows form a checkerboard
6   core.M13, M14 (cascodes), adaptive.M8, M9,     ABAB; M8 M9 M9 M8 | M17 M18 M18 M17;
    M17, M18 (return mirrors), adaptive.M7, M16    AB | AB; M3 M4 | M8 M7; M23 | M20;
    (follower sinks), cmfb.M3 M4 M8 M7, core.M23   adaptive.M20 at the left, cmfb.M14 M15
    and M20, adaptive.M20, cmfb.M14 M15 (trim      at the right
    mirror)
7   core.M1, M2 (input pair), adaptive.M15, M6     ABBA ABBA; AB | BA; M5 | M14;
    (followers), adaptive.M5, M14 (sense),         M1 M2 M6B M5 | M5B M2B M6 M1B;
    cmfb.M1, M1B, M5, M5B (CMFB sense) and M2,     C1 C2 at the left
    M2B, M6, M6B (CMFB reference); cmfb.C1 and
    C2 (14 by 14 um)
8   core.M9, M10 (CMFB control) and cmfb.M9,       one-finger units, M9 M10 M9 M10 M9, cmfb.M9,
    core.M11, M12 (cascodes), core.M19 and         M10 M9 M10 M9 M10; ABAB; M19 | cmfb.M10;
    cmfb.M10, core.M21                             core.M21 at the right
9,  core.M7, M8 (fold sources)                     13 three-finger units each, ABAB over two
10                                                 rows, a checkerboard
11  adaptive.M2, M3, M4 and M11, M12, M13 (sense   M3 M2 M4 | M13 M11 M12; MD1 MX MD2 at the
    mirrors), cmfb.MD1, MD2, MX (integrator        left, M16 M18 M17 at the right; M1 | M10;
    mirror), cmfb.M16, M17, M18 (offset mirror),   M18 | M22; cmfb.M13 at the right
    adaptive.M1, M10 (switches), core.M18, M22
    (IBP mirror), cmfb.M13 (trim)
=== ============================================== =========================================

Matching
--------

The input pair and the followers of adaptive_bias are common-centroid, each
group ending in dummies. The sense devices adaptive.M5 and M14 are one unit
each in the schematic (W = 1.4 um, mult = 1), so they can only stand
mirrored about the axis between dummies, not common-centroid; that needs
each of them as two units in the schematic. The tails, fold sources, sinks,
cascodes and mirrors are interdigitated in units of equal W and L, and
netgen merges the parallel units back into the schematic's devices. In every
group split about the axis, each device of one half of the circuit has its
twin at the same distance on the other side, and the checkerboards of the
sinks and fold sources are each symmetric about the axis.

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

The integrator mirror is MD1 MX MD2 and the offset mirror M16 M18 M17, each
between dummies, so that the output device sits at the centroid of the
diodes. The trim mirror cmfb.M14 and M15 is two single units side by side
between dummies; interdigitating it needs the schematic to give each of
them as two units.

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
few nanometres a leg of the schematic's (330.07 um for 330 um, for example).
The legs come near 23 um, so that the row is as tall as the integrator
capacitors beside it, in an odd number so that the two ends lie at the
top and the bottom of the row. The generator's snake ends reach only local
interconnect, so the script adds the contacts to metal1. The legs are kept
on a 10 nm grid, since the generator draws a leg that ends on an odd 5 nm
step longer (see the note on snake length).

Magic extracts a high poly resistor of 0.35, 0.69, 1.41, 2.85 or 5.73 um
width as the fixed-width device of that width, whose model differs from the
generic res_high_po. A res_high_po of the schematic at one of those widths is
therefore drawn 0.01 um wider and the script prints a warning. No resistor of
the present schematics is at such a width: cmfb.R1, R2 and R3 are 0.36 um
wide, as the note on the fixed-width resistor asked.

Size and checks
---------------

The cell is 255.0 um by 202.8 um, 51,707 um2 (ota.area_um2), against 245.8
by 186.1 um (45,755 um2) before the CMFB's integral path, whose two 23 by
23 um capacitors and 774.6 um trim resistor take most of the growth.
``signoff run signoff/ota.toml`` gave:

=========== ======================================================
Check       Result
=========== ======================================================
drc         no violation in the kit's KLayout deck; Magic's full
            rules (style drc(full), run on the GDS outside the
            flow) find none either
lvs         78 devices and 12 ports match, in the configuration's
            port order
pex         4283 fF of wiring capacitance, the most of it on VSS
            (2394 fF) and VDD (1820 fF)
faults      the planted ring fault is caught by lvs
spec        ota_gm_flatness 2.77% at tt, 4.85% at ss_cold, 2.84% at
            ff_hot on the extracted OTA, against 1%
=========== ======================================================

The Gm flatness of the extracted OTA follows the schematic's within 0.05
points (``signoff sim signoff/ota.toml ota --corner C --schematic`` gave
2.75%, 4.84% and 2.88%), and Gm at zero input is 14.92 uS in both at tt. The
1% aim is missed for the cause given in the note on the choice of the sense
stage.

With the drawn OTA in all four places, the filter gave at tt
(``signoff sim signoff/gigquad.toml ac --corner tt`` and ``cmfb``, each
again with ``--schematic``):

===================== ============== ==============
Figure                Extracted OTA  Schematic OTA
===================== ============== ==============
cutoff (ac.f3db_khz)  482.3 kHz      495.3 kHz
gain at 5 kHz         -0.034 dB      -0.034 dB
CMFB phase margin     60.2 deg       70.3 deg
  node A, node B      60.2, 64.3 deg 73.0, 70.3 deg
===================== ============== ==============

Both rows stay within their limits (450 to 550 kHz, at least 45 degrees).
The same cmfb run at ss_cold and ff_hot gave 67.5 and 53.0 degrees on the
extracted OTA against 75.7 and 65.0 degrees on the schematic. The cutoff
falls by 2.6% and the CMFB loop loses 8 to 12 degrees with the wiring of the
drawn OTA; the runs do not separate which nets cause it. The wiring
capacitance of the signal nodes in the extraction, to the rails and to other
nets together:

============================= ============
Net                           Wiring
============================= ============
OUTP, OUTN                    63, 63 fF
SENSE_P, SENSE_N              31, 29 fF
fold_p, fold_n                188, 188 fF
source_p, source_n            160, 156 fF
cmfb_control                  167 fF
boost                         198 fF
adaptive mirror_p, mirror_n   103, 86 fF
adaptive shift_p, shift_n     111, 105 fF
cmfb sense_a, sense_b         164, 135 fF
cmfb reference_a, reference_b 157, 126 fF
cmfb mirror                   120 fF
cmfb integrator               229 fF
============================= ============

cmfb_control carries more than before (98 fF), since its devices now lie in
five rows. The nets of the CMFB's side a carry more than those of side b,
because their tracks run further to their trunks.

The planted fault, tests/faults/layout_ring_via.patch, drops the via that
ties each guard ring to its rail's metal2 feed. LVS then finds the NMOS
bodies on an untied substrate and the PMOS bodies on a floating n-well.

The layout plot, doc/plots/ota_layout.png, is drawn from the GDS by
scripts/plot_layout.py in ``make plots``.

.. image:: plots/ota_layout.png
