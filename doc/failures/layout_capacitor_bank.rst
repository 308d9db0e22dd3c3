Capacitor bank wider than the room beside the resistors
=======================================================

The first build for the CMFB with its integral path put all four MIM
capacitors, cmfb.C1 and C2 (14 by 14 um) and C3 and C4 (23 by 23 um), in the
one bank right of the resistor row, and ``make layout`` stopped with "the
capacitors do not fit right of the first row". The bank was 87.4 um wide
with its routes, and the resistor row, lengthened on the left by the
774.6 um trim resistor cmfb.R3, left 46.8 um between its right end and the
right end of the widest row.

The script now takes several banks, each beside a row of its own choosing.
C3 and C4 stand right of the resistor row, whose legs were lengthened to
about 23 um so that the row is as tall as the two capacitors and no wider
than it must be. C1 and C2 stand left of the input row, whose channel above
leaves the bank's height free on that side. The script checks that no row
and no channel track lies under a bank and that no two banks share a
height, since each bank's plate routes cross the rows in metal4 to the
trunks.
