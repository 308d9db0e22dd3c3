Bias tree mirror ratios with merged fingers
===========================================

The first bias tree drew each mirror as one device with several fingers, for example twenty 1 um fingers for the input and two for each output. In ngspice the kit selects its model bin by the total width, so the 20 um input and the 2 um outputs fell in different bins. The sourced outputs came out 13% low at tt and 20% low at ss_cold although every finger had the same geometry.

Every unit is now a separate 1 um device, repeated as often as the ratio needs, and the error against the mirror ratio fell to about 1% at all three corners.
