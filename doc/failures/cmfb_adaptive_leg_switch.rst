Adaptive leg switch of the CMFB cut off at the cold crossings
=============================================================

The adaptive leg of the CMFB is an NMOS copy of the boost diode (M12, half
its width) that pulls on the CMFB_CONTROL diode through a pfet_01v8_lvt
switch (M11) with its gate on ADAPT_OFF. The switch has its source on
CMFB_CONTROL and its body on VDD. At 1.62 V and -40 C, CMFB_CONTROL sits
near 0.66 to 0.72 V, and with about 0.9 V of reverse body bias the switch
threshold is about 0.78 V at sf, so the switch is held in weak inversion by
its own gate drive. The disable switch of the sense stage failed the same
way before it was moved to the supply side (see the note on the sense
switch headroom).

At sf_cold with a 300 mV differential input the leg carried 0.077 uA
against 0.48 uA for half the boost, with M12 at 6 mV of drain voltage. The
fold then lacks about 2 uA a side, the CMFB pair runs out of range and the
common-mode loop loses its gain. With a 300 mV DC differential input the
common mode of node A sat 508 mV below VCM and that of the outputs 233 mV
below, and a copy of the cmfb bench found no loop gain at 1 kHz. The
schematic gave:

=================================================== ======== ==================
Run                                                 with M11 M11 removed (copy)
=================================================== ======== ==================
thd at sf_cold                                      -31.5 dB -71.3 dB
thd at ss_cold_low_passives                         -43.3 dB -71.5 dB
thd at tt                                           -70.6 dB -70.4 dB
thd_cm at sf_cold                                   -30.9 dB -64.5 dB
node A common mode, 300 mV DC, sf_cold              -508 mV  -33 mV
node A common mode, 300 mV DC, ss_cold_low_passives -153 mV  -23 mV
least output branch (ota), sf_cold                  0.74 uA  1.87 uA
CMFB margin at 300 mV DC, sf_cold                   no gain  87 deg
=================================================== ======== ==================

The thd figures come from `signoff sim crossings/gigquad.toml thd --corner
C --samples 0` and its copy with the switch removed. The THD at
ss_cold_low_passives and sf_cold is the one that the note on the THD at the
cold crossings put down to the PMOS cascode, and it goes with the switch.

The switch can go. In test mode adaptive_bias M20 already holds BOOST at
VSS (1.04 mV at most over the seven corners and crossings run), so M12 is
off without it, and the ota_test
figures (Gm 10.2 to 11.0 uS, saturation 1.43 to 1.48 uA) do not move when
M11 is removed. If a switch is kept, it belongs at the source of M12 as an
NMOS driven by the inverse of ADAPT_OFF.

The leg M12 itself was later removed. The boost now reaches the fold
through a mirror of ota_core with standard-threshold copies, since the
CMFB fold that carried it was the third largest share of the second
harmonic across mismatch (see the note on that harmonic). CMFB_CONTROL then
no longer moves with the boost, and the CMFB's BOOST port is left
unconnected inside the cell.
