Snake length counted by Magic's own rule
========================================

A snake resistor drawn with legs of the schematic's length over the leg
count did not extract at the schematic's length. In a test of the
generator (w = 1 um, legs of 30 um) Magic gave 60.68 um for two legs, 90.16
um for three and 326 um for eleven; with the legs first guessed from the
generator's parameter, ``signoff extract signoff/ota.toml ota`` reported
core.R1 at 96.08 um against 104 um, adaptive.R1 and R2 at 314.84 um against
330 um and cmfb.R1 and R2 at 237.66 um against 250 um. Magic counts the
length of a bend by a rule of its own, and the generator's leg parameter is
not the drawn leg.

The script now extracts each generated snake alone into
build/layout/resistor_probe.ext, reads its model and length, and corrects
the leg by the error over the leg count until the extracted length is
within 7.5 nm a leg of the schematic's. core.R1 now extracts at 103.99 um
and adaptive.R1 and R2 at 330.04 um. The same
step stops the script if the model that Magic extracts is not the
schematic's.

With the legs lengthened to about 23 um for the bank of the integrator
capacitors, ``make layout`` stopped with "core.R1 extracts at 104.77 um, not
at the schematic's 104 um": the correction went back and forth between legs
of 20.82 um (103.22 um extracted) and 20.975 um (104.77 um). Drawn alone,
five legs of 20.95, 20.965 and 20.97 um extracted at 103.87, 104.72 and
103.97 um, so a leg that ends on an odd 5 nm step is drawn about 0.8 um
longer in all. The script now keeps the leg on a 10 nm grid, where the
correction converges, and cmfb.R3 extracts at 774.52 um for 774.6 um.
