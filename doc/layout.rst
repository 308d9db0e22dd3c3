OTA layout
==========

The OTA cell ``ota`` joins ota_core, adaptive_bias and cmfb in one flat
layout with device subcells, drawn by the Magic Tcl script layout/ota.tcl.
``make layout`` runs it in batch and writes build/layout/ota.gds, and
assembles the schematic that LVS compares it with, build/ota/ota.spice, from
the three netlisted cells and netlist/ota.spice. Every device is drawn by the
kit's Magic generators. The script reads each device's W, L and nf, each
resistor's W and L and each MIM capacitor's W and L from the netlists in
build/xschem, so a resized device is redrawn by ``make`` alone. The script
itself holds only the rows, the order of units in each row, the dummies and
the routing rules, keyed by instance name (core.M1 is XM1 of ota_core).

Ports
-----

Each port is a label on its metal3 trunk at the right edge of the cell.

========== =====================================================
Port       Use
========== =====================================================
INP, INN   differential input, gates of the input pair and the
           sense followers
OUTP, OUTN differential output, joined in metal3 to the cascodes
           and the CMFB sense devices
VCM        common-mode reference of the CMFB
IBN        bias current into the NMOS diode core.M17
IBP        bias current out of the PMOS diode core.M18
ADAPT_OFF  high turns the adaptive bias off
VDD, VSS   supply; VSS is the only net that taps the substrate
========== =====================================================

Floorplan
---------

The devices sit in rows on one vertical axis. The first group of each row is
centred on the axis, and each later group is split in two halves, one on
either side of the groups before it, so that every matched group has its
centre on the axis and the units of the two halves of the circuit lie
mirrored about it. NMOS rows and the resistors are below, the PMOS rows above
in one n-well, and the two MIM capacitors are stacked in the lower right
corner. Each row has its own guard ring, a substrate tap ring around the NMOS
and resistor rows and an n-well tap ring around the PMOS rows, tied in metal2
to the VSS or VDD trunk.

Between two rows runs a channel of horizontal metal2 tracks. The sources and
drains of a row rise in metal1 to the tracks above it, the gates (joined by a
metal1 strap along the gate contacts of each unit) fall to the tracks below
it, and a resistor segment reaches both. A net that meets more than one
channel, a capacitor, a guard ring or a port has a vertical metal3 trunk right
of the rows, and its tracks run to it; the capacitor plates reach their
trunks in metal4. All contacts and vias are the kit's.

The rows, from the bottom, with the present sizes; the centre group of each
row comes first:

=== ============================================ ========================================
Row Devices                                      Arrangement
=== ============================================ ========================================
1   cmfb.C1, cmfb.C2 (14 by 14 um MIM)           stacked at the right
2   adaptive.R1 and R2 (sense), cmfb.R1 and R2,  8 segments each of adaptive.R1 and R2,
    core.R1 (degeneration)                       10 each of cmfb.R1 and R2, alternating;
                                                 4 segments of core.R1
3   core.M5, M6 (boost tails)                    2 units of 13 fingers each, ABAB
4   adaptive.M3, M7, M13 and cmfb.M12            5-finger units in the order M3 M7 M13
    (boost mirror)                               M12 M13 M7 M3
5   core.M3, M4 (tails) and M17 (IBN diode)      one-finger units, 9, 9 and 5 spread
                                                 evenly
6-8 core.M15, M16 (sinks)                        29 one-finger units each, ABAB over
                                                 three rows
9   core.M13, M14 (cascodes), adaptive.M2, M6,   2 units each ABAB; 2 units each ABAB;
    cmfb.M3 M4 M8 M7, core.M23 and M20,          M3 M4 | M8 M7; M23 | M20; M14
    adaptive.M14
10  core.M1, M2 (input pair), adaptive.M4, M8    ABBA ABBA; AB | BA; AB | BA;
    (sense), adaptive.M5, M1 (followers),        M1 M2 | M6 M5
    cmfb.M1 M2 M6 M5 (CMFB sense)
11  core.M11, M12 (cascodes), M9, M10 (CMFB      2 units each ABAB; 5 units each ABAB;
    control), M18, M19 (IBP diode)               M18 | M19
12, core.M7, M8 (fold sources)                   9 three-finger units each, ABAB over
13                                               two rows, so that the rows form a
                                                 checkerboard
14  adaptive.M10, M12 (sum mirror), adaptive.M9, AB | BA; M9 | M11; M9 M10 | M11;
    M11, cmfb.M9 M10 M11, core.M21, M22          M21 | M22
=== ============================================ ========================================

Matching
--------

The input pair, the sense followers and sense devices of adaptive_bias and
the four CMFB sense devices are common-centroid, each group ending in
dummies. The tails, fold sources, sinks, cascodes and mirrors are
interdigitated in units of equal W and L; netgen merges the parallel units
back into the schematic's devices. The IBN mirror (core.M3, M4, M15, M16,
M17, M20 and the CMFB current sources) is drawn in one-finger units of the
same 0.5 by 4 um, and the boost mirror in units of 1 by 2 um fingers. The
degeneration resistor is four equal segments, and each pair of sense or CMFB
resistors is interleaved segment by segment.

A dummy is one finger of its neighbour with gate, source and drain on the
rail, so LVS drops it. Magic's flat extraction warns "device missing 1
terminal" once for each dummy, since its source and drain are one net. Where a netlist's finger count does not divide among
a device's units, the script spreads the fingers as evenly as they go and
prints a warning, and LVS still matches; the unit count in the rows should
then be changed.

Size and checks
---------------

The cell is 193.0 um by 233.0 um, 45,009 um2 (ota.area_um2).
``signoff run signoff/ota.toml`` gave:

=========== ======================================================
Check       Result
=========== ======================================================
drc         no violation, in the kit's KLayout deck and in Magic's
            full rules
lvs         56 devices and 10 ports match, in the configuration's
            port order
pex         2897 fF of wiring capacitance, the most of it on VSS
            (1690 fF) and VDD (1095 fF)
faults      the planted ring fault is caught by lvs
spec        ota_gm_flatness gives no value (see below)
=========== ======================================================

The wiring capacitance of the signal nodes in that extraction, to the rails
and to other nets together:

=========================== ============
Net                         Wiring
=========================== ============
OUTP, OUTN                  65, 48 fF
fold_p, fold_n              139, 138 fF
source_p, source_n          134, 127 fF
cmfb_control                121 fF
boost                       203 fF
adaptive sum                85 fF
cmfb sense_a, reference_a   110, 117 fF
=========================== ============

The schematic's wire loads (netlist/ota.spice) estimate 10 fF on each output
and 5 fF on cmfb_control and boost, so the extracted OTA is the one to trust
once the benches run on it. OUTP carries more than OUTN because its trunk is
longer.

The ota bench reads device currents by instance name (xm11, xm15 and the
tails), which the flat extracted netlist does not have, so the
ota_gm_flatness row fails at every corner with ngspice's "no such vector
branch_p" until the bench reads terminal currents only. A copy of the bench
that reads the output currents alone gave 4.07% at tt on the extracted OTA
against 2.37% on the schematic, mostly because the drawn poly resistors
extract as the kit's fixed-width devices and carry more contact heads; the
note on extracted poly resistors gives the figures.

The planted fault, tests/faults/layout_ring_via.patch, drops the via that
ties each guard ring to its rail's metal2 feed. LVS then finds the NMOS
bodies on an untied substrate and the PMOS bodies on a floating n-well.

The layout plot, doc/plots/ota_layout.png, is drawn from the GDS by
scripts/plot_layout.py in ``make plots``.

.. image:: plots/ota_layout.png
