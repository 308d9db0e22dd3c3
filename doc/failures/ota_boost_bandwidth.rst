Boost lag across the passband
=============================

The adaptive bias of the first cut kept the OTA's Gm flat at 5 kHz but not at
the top of the passband. With 600 mVpp the schematic filter gave -19.7 dB of
THD at 50 kHz at tt, -24.4 dB at ss_cold and -16.5 dB at ff_hot, and -12.7 dB
at 100 kHz at tt (``signoff sim signoff/gigquad.toml thd_50k --corner C
--schematic --samples 0``, and thd_100k), while the thd bench at 5 kHz gave
-69.0 dB at ss_cold. A scratch deck of the ota bench, the outputs held at VCM
and a 600 mVpp sine at the input, showed the same on the OTA alone: the
harmonics of its output current differed from those of its own DC transfer
by -49.0 dB of the fundamental at 5 kHz and by -24.2 dB at 50 kHz.

Cause
-----

Every mirror of the boost path carried only the sense current, nanoamps near
zero input and about a microampere at full scale, on picofarads of gate: the
sense diodes were four units of 2 um by 16 um, the boost copies 2.2 um by
16 um, the boost diode, tails and sinks 2 um by 4 um units (130 units on one
node) and the boost fold copies 20 units of 1 um by 8 um. A diode in weak
inversion has a pole of I/(n UT C), so these nodes sat near 30 to 50 kHz at
zero input and below 1 MHz at full scale, and three of them lay in series before
the fold. The boost follows the square of the input, whose main part lies at
twice the tone, so it arrived late and overshot, and the output jumped at
each peak.

Fix
---

The sense stage now sums both sense currents in one PMOS diode that carries a
standing current, and every mirror after it carries a standing current too,
whose copies take the place of part of the fixed tail, sink and fold
currents. The mirrors are short and run near moderate or strong inversion.

* The two sense devices (adaptive M5, M14) drain into one pfet_01v8_lvt diode
  (adaptive M2, 4 units of 1 um by 4 um). The standing sink adaptive M7 draws
  0.8 uA from it, mirrored from IBN.
* A copy of 0.75 of the sum (adaptive M3) feeds the NMOS boost diode (adaptive
  M19, 4 units of 1 um by 3 um), which carries 0.6 uA at zero input. The boost
  tails (core M5, M6), the boost sinks (core M26, M27) and the fold path
  (core M29) are 1 um by 3 um units of it, 13, 13 and 3 units.
* A copy of a quarter of the sum (adaptive M4) feeds the return diode (adaptive
  M9), and each follower node gets three times that current back through
  adaptive M8 or M17. Each follower therefore carries 0.6 uA at zero input
  and gives up a quarter of its own sense current and takes three quarters
  of the other's (see the note on the runaway of the boost).
* The fold diode (core M28, 2 units of 1.5 um by 3 um) carries 0.45 uA
  standing, and the fold copies (core M24, M25, 17 units each) carry the
  fold's standing current of about 4 uA, so the fixed folds fell from 5.2 to
  1.2 uA.
* The disable switches of the sense supply (adaptive M1, M10) and the
  boost clamp (adaptive M20) are gone. In test mode adaptive M21 and M22 lift
  both follower nodes towards VDD, so the sense devices turn off while the
  standing currents and with them the boost tails stay on, scaled by the test
  bias like every other current of the damping OTA.
* ADAPT_OFF, now also a port of ota_core, closes two LVT switches (core M30,
  M31) in test mode that put a second res_high_po of the pair resistor's
  size (core R2) across the pair's degeneration, so that the damping OTA's
  Gm3t Rt stays above 1.3 while its saturation current stays at the test
  bias (see the note on the test loop gain).

Because both sense currents pass through the same diode and the same copies,
the mismatch of the sense mirrors changes the boost of both sides alike and
adds no second harmonic. Only the sense devices, the followers and the two
return sinks still separate the sides.

The pole of each node of the boost path, read as the frequency where the
node's impedance to an injected AC current falls by 3 dB in a scratch deck of
the ota bench at tt (outputs held at VCM, DC differential input as given):

.. list-table::
   :header-rows: 1

   * - Node
     - Devices
     - Current at 0, 150, 300 mV
     - Pole at 0, 150, 300 mV
   * - sum diode
     - adaptive M2, M3, M4, M5, M7, M14
     - 0.86, 1.08, 1.71 uA
     - 8.5, 6.2, 4.5 MHz
   * - BOOST
     - adaptive M19, core M5, M6, M26, M27, M29
     - 0.66, 0.82, 1.28 uA
     - 2.3, 2.7, 3.6 MHz
   * - return diode
     - adaptive M9, M8, M17
     - 0.22, 0.27, 0.43 uA
     - 3.7, 3.5, 3.5 MHz
   * - fold diode
     - core M28, M24, M25
     - 0.49, 0.61, 0.96 uA
     - 1.3, 1.5, 1.9 MHz
   * - follower nodes
     - adaptive M6, M8, R1 and M15, M17, R2
     - 0.64, 0.57, 0.40 uA in M6
     - 16, 13, 5.2 MHz on the side of M6, 16, 23, 37 MHz on the other

The same list for the first cut gave a sense diode (adaptive M2) at 0.036,
0.22 and 0.34 MHz, the boost diode at 0.028, 0.19 and 0.62 MHz, the fold
diode at 0.052, 0.28 and 0.56 MHz and a return diode at 0.37, 2.8 and
1.7 MHz.

The fold diode stays between 1.3 and 1.9 MHz. Its copies carry up to 9 uA
each with no more than about 0.2 V across them, so they must be wide, and
their mismatch sets the largest share of the second harmonic, which rules
out a shorter device of the same area. Its lag still sets most of what is
left at 100 kHz: fold copies of 2.67 um by 4 um lowered it to about 0.6 MHz
and cost 4 to 5 dB there (see the alternatives below).

Results
-------

All figures are from the schematic, with ``signoff sim
signoff/gigquad.toml BENCH --corner tt,ss_cold,ff_hot --schematic --samples
0``. The 50 and 100 kHz rows are aims of the redesign: -45 dB at 50 kHz with
margin for the drawn OTA, and -40 dB at 100 kHz.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ff_hot
     - First cut, tt, ss_cold, ff_hot
   * - THD at 5 kHz (thd)
     - -76.5 dB
     - -68.9 dB
     - -73.1 dB
     - -69.0 dB at ss_cold
   * - THD at 50 kHz (thd_50k)
     - -53.8 dB
     - -49.4 dB
     - -57.2 dB
     - -19.7, -24.4, -16.5 dB
   * - THD at 100 kHz (thd_100k)
     - -41.0 dB
     - -39.5 dB
     - -42.3 dB
     - -12.7, -13.9 dB
   * - Gm, flatness (ota)
     - 15.15 uS, 1.23%
     - 14.54 uS, 3.11%
     - 15.83 uS, 2.39%
     - 2.73, 3.40, 5.14%
   * - DC gain, Gm pole (ota)
     - 61.9 dB, 59.6 MHz
     - 60.5 dB, 65.6 MHz
     - 62.7 dB, 55.2 MHz
     - 58.4, 57.0, 59.2 dB; 64.6, 81.5, 55.3 MHz
   * - OTA idle current (ota)
     - 20.3 uA
     - 18.5 uA
     - 21.6 uA
     - 17.6, 17.3, 17.7 uA
   * - Gm3t Rt in test mode (ota_test)
     - 1.71
     - 1.84
     - 1.55
     - 1.29, 1.42, 1.15
   * - Cutoff, passband gain (ac)
     - 483.3 kHz, -0.012 dB
     - -0.011 dB
     - -0.014 dB
     - 474.5 kHz at tt
   * - Input noise at 85 C (noise)
     - 164 uVrms
     - 195 uVrms
     - 138 uVrms
     -
   * - CMFB phase margin (cmfb)
     - 69.2 deg
     - 74.5 deg
     - 63.7 deg
     -
   * - Power, idle and full swing (power)
     - 186.7, 225.3 uW
     -
     -
     - 169.3, 206.4 uW at tt
   * - Test ratio, start-up, amplitude (test)
     - 1.028, 9.4 us, 473 mVpp
     - 1.061, 10.1 us, 461 mVpp
     - 0.993, 10.6 us, 456 mVpp
     -
   * - Settling after power-up (powerup)
     - 3.0 us
     - 4.1 us
     - 2.3 us
     -
   * - 5 MHz over 50 kHz tone (function)
     - -40.6 dB
     - -43.0 dB
     - -38.1 dB
     -

The thd bench at the crossings gives -63.8 dB at ss_cold_low_passives,
-68.8 dB at ff_hot_low_supply, -63.1 dB at sf_cold and -66.6 dB at
ss_hot_low_passives (``signoff sim crossings/gigquad.toml thd --corner NAME
--schematic --samples 0``). At ss_hot_low_passives the test bench gives a
ratio of 0.985, 12.7 us of start-up and 356 mVpp, and ota_test gives Gm3t
Rt of 1.33, the lowest of the nine crossings (1.33 to 2.18, ``signoff sim
crossings/gigquad.toml ota_test --corner NAME --schematic --samples 0``). The
test mode is described in the note on the test loop gain. The model bench's
THD agreement is met at every corner, within 1.28 dB at 5 kHz and 1.11 dB
at 50 kHz, once the model's common-mode loop weakens with the output swing
(see the note on the model THD at ss_cold after the boost redesign), and
its fit residual is 0.0195% at most.

Alternatives
------------

The candidates were netlists written by a script in build/, run in scratch
decks of the ota bench (DC sweep over +/-350 mV, and the 50 and 100 kHz sine
with the outputs held), and in the filter benches through the decks that
``signoff sim signoff/gigquad.toml BENCH --corner C --schematic`` writes, with
the candidate's cells in place of the schematic. The OTA lag is the
difference between the harmonics of the output current with a 50 kHz sine
and those of the OTA's DC transfer, in dB of the fundamental. The
second-harmonic sigma is
the root sum of squares over the devices of ota_core and adaptive_bias, each
shifted by its own kit threshold sigma, of the change in the second harmonic
of the OTA's output current for a 300 mV peak sine through its DC transfer,
the method of the note on the second harmonic across mismatch. It gives
2.34e-3 for the first cut. The power is the power bench at tt.

.. list-table::
   :header-rows: 1

   * - Candidate
     - OTA lag at 50 kHz
     - thd_50k tt, ss_cold
     - thd_100k tt, ss_cold
     - Gm flatness tt, ss_cold, ff_hot
     - HD2 sigma
     - Power idle, full
   * - First cut
     - -24.2 dB
     - -19.7, -24.4 dB
     - -12.7, -13.9 dB
     - 2.73, 3.40, 5.14%
     - 2.34e-3
     - 169.3, 206.4 uW
   * - A boost node for each side: the return diodes drive the tails and
       sinks directly, 0.4 uA standing, NMOS mirrors at L = 2 um
     - -54.5 dB
     - -55.9 dB, not run
     - not run
     - 1.23, 3.00, 2.11%
     - 5.66e-3
     - OTA idle 20.2 uA
   * - A diode for each sense device and a common boost diode, 0.4 uA
       standing, sense mirrors at L = 8 um
     - -44.9 dB
     - not run
     - not run
     - 1.15% at tt
     - 2.92e-3
     - OTA idle 21.1 uA
   * - The same with 0.6 uA standing and no change of the fixed currents
     - -55.4 dB
     - not run
     - not run
     - 2.70, 3.88, 1.06%
     - 1.75e-3
     - OTA idle 29.6 uA
   * - Shared sum diode, 0.8 uA standing, boost mirrors at L = 4 um, fold
       copies of 2 um by 3 um, fold diode at 0.8 uA
     - -50.6 dB
     - -55.9, -49.3 dB
     - -44.1 dB at tt
     - 1.85, 4.71, 3.76%
     - 2.24e-3
     - 193.2, 233.8 uW with a sense resistor 2% longer
   * - The same with 0.6 uA standing and the fold diode at 0.3 uA
     - not run
     - -46.9 dB at ss_cold
     - not run
     - 1.35, 4.62, 4.93%
     - not run
     - 184.2, 221.8 uW, and 5 kHz THD of -56.2 dB at ss_cold
   * - 0.8 uA standing, boost copy of 0.75, fold diode at 0.3 uA, L = 4 um
     - not run
     - -53.1, -48.7 dB
     - -38.8, -37.4 dB
     - 1.20, 3.29, 2.67%
     - 2.30e-3
     - 185.2, 223.2 uW
   * - The same with the boost mirrors at L = 2 um
     - not run
     - -51.4 dB at ss_cold
     - -40.9, -38.9 dB
     - 1.79, 3.24, 2.66%
     - 2.75e-3, led by the boost sinks
     - not run
   * - The same at L = 3 um
     - not run
     - -49.2 dB at ss_cold
     - -39.9, -38.3 dB
     - 1.18, 3.10, 2.55%
     - 2.40e-3
     - 184.9, 222.8 uW
   * - L = 3 um, fold copies of 2.67 um by 4 um
     - not run
     - -47.1 dB at ss_cold
     - -36.5, -35.0 dB
     - 1.24, 3.15, 2.40%
     - 2.18e-3
     - not run
   * - L = 3 um, fold diode at 0.6 uA
     - not run
     - not run
     - -41.8, -40.2 dB
     - not run
     - not run
     - 188.2, 227.2 uW
   * - L = 3 um, fold diode at 0.45 uA (kept)
     - not run
     - -49.5 dB at ss_cold
     - -41.1, -39.6 dB
     - 1.21, 3.11, 2.44%
     - 2.39e-3
     - 186.3, 224.8 uW

A boost node for each side is fast and cheap, since the return diodes carry
the standing current that the followers need anyway, but each side's mirror
error then reaches the tails of both sides as an odd part of the boost, and
the second harmonic more than doubled. A diode for each sense device keeps
the boost node common, but the PMOS sense mirrors must be LVT for headroom,
and with a kit sigma of 10.9 mV um they match well enough only at a standing
current that the power does not allow. The shared sum diode makes their
mismatch common to both sides. Less standing current moved the corner
tracking of the boost, through the followers' change of gate voltage with
current, and gave 5 kHz THD of -56.2 dB at ss_cold. Shorter boost mirrors
help the 100 kHz tone little, because the fold diode's pole limits it, and
L = 2 um doubles the boost sinks' share of the second harmonic.

The thd_100k aim of -40 dB is met at tt and ff_hot and missed at ss_cold by
0.5 dB. The fold diode at 0.6 uA met it, but took the power over the
redesign's budget of 187.6 uW idle and 225.7 uW at full swing.

Mismatch
--------

Thirty samples of the thd bench at tt with the seed 20261 (``signoff sim
signoff/gigquad.toml thd --corner tt --samples 30 --seed 20261
--schematic``) give -64.2 to -40.6 dB with a mean of -48.6 dB and a standard
deviation of 6.4 dB, so the mean plus three standard deviations is -29.6 dB
against the aim of -43 dB. The same command gave -57.5 to -41.5 dB, a mean
of -50.5 dB, 4.7 dB and -36.4 dB for the first cut. The ten sign-off samples
(``signoff sim signoff/gigquad.toml thd --corner tt --samples 10
--schematic``) give -58.8 to -37.9 dB, so the thd_mismatch row is missed on
the schematic at sample 1, whose second and third harmonics are -40.0 and
-42.2 dB.

The OTA's second-harmonic sigma is the first cut's (2.39e-3 against 2.34e-3),
but its third-harmonic sigma, the change of the third harmonic by the same
method, is 2.60e-3 against 0.92e-3. Mismatch that changes the gain of an
OTA's boost gives each OTA a slightly different curve, which the loop no
longer cancels between Gm4 and Gm1. It is set by the sum diode and its
copies (adaptive M2 34%, M4 26%, M3 11%) and the boost diode (adaptive M19,
10%), which are short for the pole of the sum node, so that their 16 um2 of
pfet_01v8_lvt give 2.7 mV of kit sigma at 10.9 mV um. The second harmonic is
set by the boost fold copies (core M24, M25, 40%), the boost sinks (core M26,
M27, 23%), the pair (14%) and the return sinks (adaptive M8, M17, 11%), whose
currents swing from the standing value to the peak in moderate inversion.

.. list-table::
   :header-rows: 1

   * - Attempt
     - HD2, HD3 sigma
     - Other effect
   * - Sum diode and copies at L = 6 um and 1.5 times the width, return
       path at L = 8 um
     - 2.24e-3, 1.68e-3
     - Gm flatness 1.68, 4.70, 3.63% at the best sense resistor length,
       sum node about twice as slow
   * - Sum diode and copies of twice the width at L = 4 um
     - 2.32e-3, 2.41e-3
     - flatness 3.08, 2.91, 5.71%; the wider devices sit deeper in weak
       inversion, so their gm rises as their sigma falls
   * - Return path alone at L = 8 um
     - 2.30e-3, 2.44e-3
     - return pole 1.5 MHz at 150 mV
   * - Boost fold copies, sinks and tails of twice the width
     - 2.35e-3, not run
     - no gain, for the same reason

A mirror of given bandwidth matches better only with more current, since its
copy error goes as the square root of gm over the current, and the power
bench is within 0.9 uW of the redesign's idle budget. In the candidate with a
diode for each sense device, 0.6 uA of standing current gave an HD2 sigma of
1.75e-3 at 29.6 uA of OTA idle current. The aim of -43 dB is therefore
missed, and the thd_mismatch row with it on the schematic; meeting them needs
more standing current in the sum mirror and the boost fold, or longer sum
devices with their cost at 100 kHz.
