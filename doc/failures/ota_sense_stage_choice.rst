Choice of the sense stage
=========================

The OTA now uses a weak-inversion LVT pair at 3.5 uA a side with separate tails and a 35 kOhm res_high_po between the sources, and a sense stage that compares each input with a follower of the other input through a res_high_po of the same width, 4.4 times as long. Both sense devices drain into one PMOS diode with a standing current. One copy of the sum feeds the boost diode, and a second copy is turned round by an NMOS mirror and the whole sum is taken out of each follower node, so that each follower carries 0.6 uA at zero input and the other side's sense current. The sections below describe the stage as it was chosen, when each sense device had its own diode and its own return, which held each follower at a fixed 0.4 uA; the note on the boost lag across the passband gives the present stage and its figures, and the note on the runaway of the boost the small loop that the shared return forms.

Two directions were tried on the schematic with scratch decks of the OTA bench (outputs held at VCM, DC sweep of +/-350 mV). The figures below are the largest deviation of the incremental Gm from its value at zero within +/-300 mV.

Square law throughout
---------------------

A pair of nfet_01v8_lvt, W = 6 um (five fingers) and L = 9 um, at 3 uA a device (overdrive near 0.2 V), shared one tail of a fixed part and a boost. The squarer had two devices on INP and INN and a reference device of four times their width on a common source with its own tail, and the boost was a mirror of the squarer's excess over its idle current. The reference device needs the input common mode. With its gate at VCM the idle boost moves with the input common mode by about as much as the whole boost at full scale for 50 mV of offset, which the gain row with the input 50 mV off VCM cannot take. The common mode was therefore rebuilt from the pair's own source by a diode-connected replica of a pair device, which closes a positive loop through the pair: its gain was measured at 0.45 at tt by breaking it at the reference gate.

==================================================== ======== ======== ======== =====================
Square-law variant                                   tt       ss_cold  ff_hot   notes
==================================================== ======== ======== ======== =====================
reference rebuilt from the pair, reference 2 x       81%                        settled with the boost clipped at zero, the replica 48 mV above the input common mode
same, replica drawn in the pair's finger width       58%                        the squarer's reference gives up current, so the boost falls short
same, reference 8 x, best copy ratio                 36%      67%      19%      loop gain near 0.5 doubles the boost error
reference at VCM (common mode not followed)          5 to 16% 19%      4%       copy ratio swept at tt, the corners at one ratio
==================================================== ======== ======== ======== =====================

With the common mode taken from VCM the best copy ratio still left Gm 5.4% high near 200 mV, and a lower ratio traded that for a fall of 9% at 300 mV. The high-side device runs at 0.35 V of overdrive, where mobility falls, while the low-side device is in moderate inversion, so a constant common overdrive does not give a linear difference current with these devices. At ss_cold the pair's source sat near 0.12 V at the lowest input common mode, and the pair needed about 2 uA more than the present OTA. This direction was dropped.

Degeneration by the poly resistor
---------------------------------

The first step kept the earlier pair (1.8 uA a side, 22 kOhm) and only returned each sense device's own current. It gave 1.4% at tt but 10.6% at ss_cold, 7.9% at ff_hot and a collapse at ss_cold_low_passives, where the boost fed the pair more current than the fold could supply and the output branch emptied. With the low-side device near 0.06 uA at full scale, a 20% change of the boost copy ratio moved the flatness figure by 15 points.

The pair was then moved to 3 uA a side with the resistor raised so that Gm stays at 15 uS. The resistor then carries half of 1/Gm, the low-side device keeps about 0.5 uA at full scale, and a sense resistor of the same width follows the pair's resistor over the corners. The same sense stage then gave nearly the same curve at tt, ss_cold and ff_hot, and the rest was a fit of the sense width, the follower width, the copy ratio and the sense resistor at tt.

====================================================== ======== ======== ======== ======================
Degenerated pair                                       tt       ss_cold  ff_hot   ss_cold_low_passives
====================================================== ======== ======== ======== ======================
1.8 uA, 22 kOhm, own-current return                    1.4%     10.6%    7.9%     142%
3 uA, 38 kOhm, first fit                               3.3%     3.7%     2.3%
3 uA, 33 kOhm, kept (sink 7 uA, longer cascodes)       2.1%     3.5%     2.7%     9.5%
====================================================== ======== ======== ======== ======================

The kept figures come from `signoff sim signoff/gigquad.toml ota --corner C` and `signoff sim crossings/gigquad.toml ota --corner C` on the schematic. The remaining curve is a fourth-order ripple of about +2% near 200 mV and -2% at 300 mV, which the exponential onset of the sense device leaves against the quadratic start that the pair needs. At ss_cold_low_passives the low poly and the cold pair raise Gm to 17.5 uS, so the 5.2 uA peak brings the output branch near its 7 uA sink, and the last 50 mV droop. The 1% flatness aim is not met.

Results of the first cut
------------------------

All figures are from the schematic with `--samples 0`, at the three sign-off corners and the crossings of crossings/corners.toml, before the CMFB's adaptive leg switch was removed.

======================================= ======== ======== ======== =====================
Figure                                  tt       ss_cold  ff_hot   worst crossing
======================================= ======== ======== ======== =====================
THD at 600 mVpp, 5 kHz (thd)            -70.6 dB -54.0 dB -62.8 dB -39.1 dB at ss_cold_low_passives, -44.5 dB at sf_cold
THD, input common mode 50 mV off        -64.0 dB -52.3 dB -59.9 dB
Gm (ota)                                14.9 uS  14.6 uS  15.1 uS  17.6 uS at ff_cold
OTA DC gain (ota)                       53.9 dB  51.0 dB  55.7 dB  51.4 dB at ff_hot_low_supply
Input noise at 85 C (noise)             186 uV   221 uV   157 uV
======================================= ======== ======== ======== =====================

The power bench at tt gives 244.4 uW at full swing and 216.9 uW idle. The OTA draws 21.4 uA idle at tt against 17.2 uA for the first cut, from the larger pair current and the 7 uA sinks.

Results of the second pass
--------------------------

The second pass enlarged the sense mirrors, fed the boost to the fold through a mirror of the OTA core and gave the sinks a boost part (see the notes on the second harmonic across mismatch and on the supply power of the fixed sinks). All figures are from the schematic, with `signoff sim signoff/gigquad.toml BENCH --corner C --schematic --samples 0` at the sign-off corners and `signoff sim crossings/gigquad.toml thd --corner C --schematic --samples 0` at the crossings.

======================================= ========= ========= ========= ============================
Figure                                  tt        ss_cold   ff_hot    crossings run
======================================= ========= ========= ========= ============================
THD at 600 mVpp, 5 kHz (thd)            -71.0 dB  -66.0 dB  -73.1 dB  -61.6 dB at ff_hot_low_supply
THD, worst of the 10 mismatch samples   -45.1 dB
THD, input common mode 50 mV off        -66.0 dB
Gm (ota)                                14.93 uS  14.69 uS  15.22 uS
Gm flatness (ota)                       2.61%     3.37%     4.88%
OTA DC gain (ota)                       58.4 dB   56.9 dB   59.2 dB
Gm pole (ota)                           59.7 MHz  75.0 MHz  51.6 MHz
OTA idle current (ota)                  15.05 uA  14.85 uA  15.29 uA
Cutoff (ac)                             492.5 kHz
Input noise at 85 C (noise)             160 uV
CMFB phase margin (cmfb)                70.1 deg
======================================= ========= ========= ========= ============================

The crossings run were ss_cold_low_passives (-64.1 dB), sf_cold (-65.2 dB), ss_hot_low_passives (-63.7 dB) and ff_hot_low_supply (-61.6 dB). The mismatch figure comes from `signoff sim signoff/gigquad.toml thd --corner tt --samples 10 --schematic`, whose ten samples gave -54.7 to -45.1 dB with HD2 setting the worst. The power bench at tt gives 222.3 uW at full swing and 184.3 uW idle.
