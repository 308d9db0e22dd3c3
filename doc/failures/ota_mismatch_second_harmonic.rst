Second harmonic across mismatch
===============================

Thirty mismatch samples of the thd bench at tt with the seed 2027 gave -60.6 to -41.4 dB (`signoff sim signoff/gigquad.toml thd --corner tt --samples 30 --seed 2027`, schematic), and the ten sign-off samples gave -38.95 dB at sample 4 and -38.98 dB at sample 5 (`signoff sim signoff/gigquad.toml thd --corner tt --samples 10 --schematic`), against the -40 dB limit and an aim of -43 dB. HD2 set the figure in each of them, while the nominal run gave -70.6 dB.

HD2 comes from a difference between the two sides of an OTA. Any current that grows with the boost and is copied once into each side adds its copy error, an even function of the input, to the differential output current. The boost copies into the tails, the CMFB fold (which carried the boost to the fold through the adaptive leg of the CMFB) and the sense mirrors that make the boost all do this.

Shares of the spread
--------------------

Each device was shifted by its own kit threshold sigma (the kit's mismatch term divided by the square root of L W mult) in a scratch deck of the ota bench at tt, one device at a time, and the OTA's second harmonic was read from its DC transfer driven with a 300 mV peak sine. The root sum of squares is the sigma of the OTA's HD2, and the share is each device's part of the variance. The pairs of devices are the two sides.

================================================ ================= =================
Devices                                          Before            Kept design
================================================ ================= =================
sense diodes (adaptive M2, M11)                  41%               15%
boost copies (adaptive M3, M12)                  20%               8%
CMFB fold (core M9, M10), carrying the boost     15%               0%
boost fold copies (core M24, M25)                                  19%
boost sinks (core M26, M27)                                        10%
NMOS return mirrors (adaptive M8, M9, M17, M18)  8%                10%
sense devices (adaptive M5, M14)                 5%                8%
pair (core M1, M2)                               3%                17%
fixed tails (core M3, M4)                        1%                6%
followers (adaptive M6, M15)                     2%                3%
OTA HD2 sigma                                    4.97e-3, -46.1 dB 2.35e-3, -52.6 dB
================================================ ================= =================

The review's estimate from thirty samples of the ota bench, an even-order error of 4.5e-3 of full scale a side, and the filter's HD2 sigma near -44 dB agree with the first column.

Tried alternatives
------------------

All figures are from the schematic in scratch decks of the ota bench at tt, ss_cold and ff_hot with the outputs held at VCM, unless a command is given.

=================================================================== ============ ============================================
Change                                                              HD2 sigma    Result
=================================================================== ============ ============================================
standard-threshold PMOS sense mirrors, 2 um by 8 um, two units      2.6e-3       dropped: Gm flatness 29% at tt, 57% at ss_cold
LVT sense mirrors, 2 um by 8 um, two units                          3.45e-3      CMFB fold then the largest share (32%)
LVT sense mirrors, 2 um by 16 um, four units                        2.94e-3      CMFB fold 44%
boost fed to the fold by its own LVT mirror, 1 um by 4 um, 10 units 3.13e-3      that mirror 48%
same, LVT, 1 um by 16 um, 20 units                                  not run      Gm flatness 18% at ff_hot, copies near triode
same, standard threshold, 4 um by 16 um, 20 units                   2.2e-3       Gm pole 47.4 MHz at tt, 42.1 MHz at ff_hot
same, standard threshold, 1 um by 8 um, 20 units (kept)             2.35e-3      Gm pole 59.7 MHz at tt, 51.6 MHz at ff_hot
=================================================================== ============ ============================================

Standard-threshold PMOS sense mirrors do not fit: at 0.6 uA the diode of 2 um by 8 um needs 1.19 V, so the sense device's drain sits at 0.61 V against its source at 0.54 V at full scale at tt and the boost falls short. The LVT mirrors were kept and made long (2 um by 16 um, four units), which lowers both the threshold sigma and the current sigma for a given threshold error, since the devices run nearer strong inversion.

The CMFB fold could not be made larger without changing the CMFB's own diode, so the boost now reaches the fold through a mirror of its own in ota_core (M29, M28, M24 and M25), and the adaptive leg of the CMFB (cmfb M12) is removed. The copies into the fold are standard-threshold PMOS, whose mismatch is about half that of LVT, but their drain capacitance sits on the fold node, so their width is held at 20 um against the Gm pole, the last row. The boost NMOS devices (boost diode, tails, sinks and the new mirror) moved from 1 um by 2 um to 2 um by 4 um units at the same W/L, four times the area. The sense devices are two units of 1.2 um by 8 um each, so that the layout can draw them common-centroid, with the width fitted for the Gm flatness. The followers are four units of 6 um by 2 um.

Result
------

The ten sign-off samples of the kept design gave -54.7 to -45.1 dB, the worst at sample 4 and set by HD2, with -71.0 dB for the nominal run (`signoff sim signoff/gigquad.toml thd --corner tt --samples 10 --schematic`). The thirty samples of seed 2027 have not been run on the kept design. The pair's offset on the curved Gm and the boost fold copies are the largest shares left. A larger pair raises the input capacitance of every OTA and moves the cutoff, and wider fold copies lower the Gm pole below 50 MHz at ff_hot.

The redesign of the boost path for bandwidth replaced the sense mirrors, the boost fold mirror and the boost devices listed above (see the note on the boost lag across the passband). Both sense currents now share one diode, so the sense mirrors no longer take part in the second harmonic. The same method gave an OTA HD2 sigma of 2.39e-3 on the first redesign and 1.76e-3 (-55.1 dB) on its second revision, led by the boost sinks (core M26, M27, 36%), the boost fold copies (core M24, M25, 32%), the pair (15%), the sense devices (6%) and the return sinks (adaptive M8, M17, 4%). With the boost sinks removed (see the note on the second harmonic across mismatch at ss_cold) it gives 1.22e-3 (-58.3 dB), led by the boost fold copies (35%), the pair (31%), the sense devices (13%) and the return sinks (8%). The shared sum mirror instead spreads the boost's gain between OTAs, which the filter shows as a third harmonic across mismatch. Its HD3 sigma by the same method fell from 2.60e-3 to 1.07e-3 when the sum mirror went to L = 8 um in like units, and the boost diode, the sum diode and the boost copy (adaptive M19, M2, M3) still set 70% of it. The note on the boost lag gives the whole list, the thirty-sample figures and the kit sigmas that the method uses.
