No transient start at ss_cold from a 20 um device
=================================================

The power-up bench failed at ss_cold with "Timestep too small" at the initial time point, with the supply starting from zero. Running the devices of ota_core one by one in the same conditions showed that only the NMOS cascode-bias diode, nfet_01v8 of 0.42 um by 20 um, failed. The same device of 0.5 um width, or of 15 um length or shorter, starts cleanly.

The diode is now 0.5 um by 20 um. Its gate voltage moves by a few millivolts, which the cascode bias tolerates.
