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
whose copies take the place of part of the fixed tail and fold
currents. The NMOS mirrors are short and run near moderate or strong
inversion. The PMOS sum mirror is long for matching, and its units are all
alike. The sizes below are those of the second revision of the redesign,
with the sinks and the fold copies as the note on the second harmonic across
mismatch at ss_cold left them.

* The two sense devices (adaptive M5, M14, two units of 1.2 um by 8 um each)
  drain into one pfet_01v8_lvt diode (adaptive M2, 4 units of 1 um by 8 um).
  The standing sink adaptive M7 (3 units of 0.5 um by 4 um) draws 0.6 uA from
  it, mirrored from IBN.
* A copy of 1.25 times the sum (adaptive M3, 5 units of M2's size) feeds the
  NMOS boost diode (adaptive M19, 5 units of 1 um by 3 um), which carries
  0.8 uA at zero input. The boost tails (core M5, M6) and the fold path
  (core M29) are 1 um by 3 um units of it, 13 and 3 units. The second
  revision also had boost sinks (core M26, M27) of 13 units, which fed the
  boost to each output branch and are removed.
* A copy of half the sum (adaptive M4, 2 units) feeds the return diode
  (adaptive M9, 4 units of 0.5 um by 4 um), and each follower node gets twice
  that current, the whole sum, back through adaptive M8 or M17 (8 units
  each). Each sense current passes through its own follower node into the
  return sink, so each follower carries the standing 0.6 uA and the other
  side's sense current. The other side's current forms a small positive loop
  (see the note on the runaway of the boost).
* The fold diode (core M28, 2 units of 1.5 um by 4 um) carries 0.49 uA
  standing, and the fold copies (core M24, M25, 9 units each of the same
  size) return the boost tails' current, 2.2 uA standing. With the boost
  sinks the copies were 17 units and carried 4.1 uA, and the fixed folds
  only 1.2 uA.
* The fixed tails (core M3, M4) are 7 units of 0.5 um by 4 um, 1.4 uA. The
  second revision moved 0.4 uA of each fixed sink into its fixed tail, so
  that the boost has less compression to undo. The fixed sinks (core M15,
  M16), then 9 units, are now 30 units, 6 uA, and the fixed folds (core M7,
  M8) 26 units, 5.2 uA. The sense resistors (adaptive R1, R2) are res_high_po of 1 um by
  490 um, fitted for the boost slope at the three corners, and the pair
  resistor (core R1) 1 um by 111 um, 35 kOhm.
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
return sinks still separate the sides. The mismatch of the sum mirror and
the boost diode changes the boost's gain of each OTA instead, which the
filter shows as a third harmonic (see Mismatch below).

The first redesign ran the sum mirror at L = 4 um (the diode 4 units of 1 um
width, the boost copy 4 units of 0.75 um and the return copy one unit) with
0.8 uA standing, returned three quarters of the sum to each follower, and
had a boost diode of 4 units, fixed tails of 5 and fixed sinks of 11 units,
sense resistors of 200 um, a pair resistor of 104 um and the fold copies
and fold diode at L = 3 um.

The pole of each node of the boost path, read as the frequency where the
node's impedance to an injected AC current falls by 3 dB in a scratch deck of
the ota bench at tt (outputs held at VCM, DC differential input as given),
with the sinks and fold copies of the note on the second harmonic across
mismatch at ss_cold:

.. list-table::
   :header-rows: 1

   * - Node
     - Devices
     - Current at 0, 150, 300 mV
     - Pole at 0, 150, 300 mV
   * - sum diode
     - adaptive M2, M3, M4, M5, M7, M14
     - 0.65, 0.81, 1.22 uA
     - 1.84, 1.77, 1.98 MHz
   * - BOOST
     - adaptive M19, core M5, M6, M29
     - 0.81, 1.02, 1.53 uA
     - 5.31, 6.31, 8.41 MHz
   * - return diode
     - adaptive M9, M8, M17
     - 0.33, 0.41, 0.61 uA
     - 4.20, 3.72, 3.93 MHz
   * - fold diode
     - core M28, M24, M25
     - 0.49, 0.61, 0.92 uA
     - 1.68, 1.88, 2.37 MHz
   * - follower nodes
     - adaptive M6, M8, R1 and M15, M17, R2
     - 0.64, 0.62, 0.60 uA in M6
     - 14.3, 14.1, 13.0 MHz on the side of M6, 14.3, 19.4, 30.2 MHz on the
       other

At ss_cold the fold diode's pole is 1.78, 2.00 and 2.51 MHz at 0, 150 and
300 mV and the boost node's 5.62, 6.68 and 8.91 MHz. With the boost sinks
the boost node lay at 2.79, 3.30 and 4.37 MHz at tt and the fold diode at
0.90, 1.02 and 1.24 MHz, and at 0.82, 0.92 and 1.13 MHz at the crossing
ss_hot_low_passives.

The first redesign had the sum diode at 8.5, 6.2 and 4.5 MHz, the boost node
at 2.3, 2.7 and 3.6 MHz, the return diode at 3.7, 3.5 and 3.5 MHz and the
fold diode at 1.3, 1.5 and 1.9 MHz. The first cut had a sense diode
(adaptive M2) at 0.036, 0.22 and 0.34 MHz, the boost diode at 0.028, 0.19 and
0.62 MHz, the fold diode at 0.052, 0.28 and 0.56 MHz and a return diode at
0.37, 2.8 and 1.7 MHz.

Two nodes still sit near or below the 2 MHz that the architecture asks of
every node of the boost path. The sum diode at L = 8 um, taken for the
matching of the boost's gain between OTAs, lies at 1.8 to 2.1 MHz, and the
fold diode at 1.7 to 2.0 MHz below 150 mV. The fold copies carry up to
4 uA each with no more than about 0.2 V across them, so they must be wide,
and their mismatch sets a third of the second harmonic, which rules out a
shorter device of the same area. With the boost sinks the fold diode lay at
0.8 to 1.3 MHz, and its lag set most of what was left at 100 kHz: fold
copies of 2.67 um by 4 um lowered it to about 0.6 MHz and cost 4 to 5 dB
there (see the alternatives below).

Results
-------

The figures of this section and the next two are those of the second
revision, with the boost sinks. The note on the second harmonic across
mismatch at ss_cold gives those of the present OTA. All figures are from the
schematic, with ``signoff sim
signoff/gigquad.toml BENCH --corner tt,ss_cold,ff_hot --schematic --samples
0``. The 50 and 100 kHz rows are aims of the redesign: -45 dB at 50 kHz with
margin for the drawn OTA, and -40 dB at 100 kHz, which is also the
specification's stretch row at 100 kHz.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ff_hot
     - First redesign, tt, ss_cold, ff_hot
   * - THD at 5 kHz (thd)
     - -75.38 dB
     - -74.51 dB
     - -72.82 dB
     - -76.5, -68.9, -73.1 dB
   * - THD at 50 kHz (thd_50k)
     - -54.36 dB
     - -51.58 dB
     - -56.04 dB
     - -53.8, -49.4, -57.2 dB
   * - THD at 100 kHz (thd_100k)
     - -40.02 dB
     - -40.31 dB
     - -39.97 dB
     - -41.0, -39.5, -42.3 dB
   * - Gm, flatness (ota)
     - 15.152 uS, 3.413%
     - 14.671 uS, 2.523%
     - 15.737 uS, 4.831%
     - 15.15, 14.54, 15.83 uS; 1.23, 3.11, 2.39%
   * - DC gain, Gm pole (ota)
     - 62.27 dB, 60.47 MHz
     - 60.62 dB, 69.17 MHz
     - 63.28 dB, 54.6 MHz
     - 61.9, 60.5, 62.7 dB; 59.6, 65.6, 55.2 MHz
   * - OTA idle current (ota)
     - 20.284 uA
     - 19.148 uA
     - 21.09 uA
     - 20.3, 18.5, 21.6 uA
   * - Gm3t Rt in test mode (ota_test)
     - 1.79
     - 1.99
     - 1.58
     - 1.71, 1.84, 1.55
   * - Cutoff, passband gain (ac)
     - 485.4 kHz, -0.011 dB
     - -0.011 dB
     - -0.012 dB
     - 483.3 kHz at tt; -0.012, -0.011, -0.014 dB
   * - Input noise at 85 C (noise)
     - 161.6 uVrms
     - 192.1 uVrms
     - 135.5 uVrms
     - 164, 195, 138 uVrms
   * - CMFB phase margin (cmfb)
     - 69.1 deg
     - 74.4 deg
     - 63.6 deg
     - 69.2, 74.5, 63.7 deg
   * - Power, idle and full swing (power)
     - 186.7, 223.7 uW
     -
     -
     - 186.7, 225.3 uW at tt
   * - Test ratio, start-up, amplitude (test)
     - 1.020, 9.4 us, 532 mVpp
     - 1.055, 10.1 us, 559 mVpp
     - 0.983, 10.6 us, 485 mVpp
     - 1.028, 1.061, 0.993; 9.4, 10.1, 10.6 us; 473, 461, 456 mVpp
   * - Settling after power-up (powerup)
     - 3.2 us
     - 3.9 us
     - 2.4 us
     - 3.0, 4.1, 2.3 us
   * - 5 MHz over 50 kHz tone (function)
     - -40.4 dB
     - -42.6 dB
     - -38.1 dB
     - -40.6, -43.0, -38.1 dB

The revision took the 5 kHz THD at ss_cold from -68.9 to -74.5 dB and the
50 kHz THD at ss_cold from -49.4 to -51.6 dB, and meets the 100 kHz aim at
tt and ss_cold. At ff_hot the 100 kHz THD misses it by 0.03 dB on the
schematic, and the 50 kHz THD lost 1.2 dB there. The Gm flatness at tt rose
from 1.23 to 3.41% and at ff_hot from 2.39 to 4.83%, and is missed at every
corner as before. The passband gain is from ``signoff sim
signoff/gigquad.toml ac --corner tt,ss_cold,ff_hot --schematic --samples 0
--out build/runs/ac``.

The thd bench at the crossings gives -69.01 dB at ss_cold_low_passives,
-67.63 dB at ff_hot_low_supply, -70.68 dB at sf_cold and -70.07 dB at
ss_hot_low_passives (``signoff sim crossings/gigquad.toml thd --corner NAME
--schematic --samples 0``), against -63.8, -68.8, -63.1 and -66.6 dB for the
first redesign. At ss_hot_low_passives the test bench gives a ratio of 0.980,
10.7 us of start-up and 413 mVpp, and ota_test gives Gm3t Rt of 1.41, the
lowest of the nine crossings (1.41 to 2.23, ``signoff sim
crossings/gigquad.toml ota_test --corner NAME --schematic --samples 0``). The
test mode is described in the note on the test loop gain. The model bench
has not been run on this revision. On the first redesign its THD agreement
was met at every corner, within 1.28 dB at 5 kHz and 1.11 dB at 50 kHz, once
the model's common-mode loop weakens with the output swing (see the note on
the model THD at ss_cold after the boost redesign), and its fit residual was
0.0195% at most.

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
   * - L = 3 um, fold diode at 0.45 uA (first redesign)
     - not run
     - -49.5 dB at ss_cold
     - -41.1, -39.6 dB
     - 1.21, 3.11, 2.44%
     - 2.39e-3
     - 186.3, 224.8 uW
   * - Sum mirror at L = 8 um in like units with 0.6 uA standing, the whole
       sum returned, boost diode of 5 units, 0.4 uA of each fixed sink in its
       fixed tail, sense resistors of 490 um, fold mirror at L = 4 um (kept)
     - not run
     - -54.36, -51.58 dB
     - -40.02, -40.31 dB
     - 3.41, 2.52, 4.83%
     - 1.76e-3
     - 186.7, 223.7 uW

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

On the first redesign the thd_100k aim of -40 dB was met at tt and ff_hot and
missed at ss_cold by 0.5 dB. The fold diode at 0.6 uA met it, but took the
power over the redesign's budget of 187.6 uW idle and 225.7 uW at full
swing. The kept revision runs the sum mirror long and in like units, so
that its mismatch spreads the boost's gain between OTAs less (see Mismatch
below), and returns the whole sum so that each follower keeps its standing
current while its own sense device conducts. It meets the 100 kHz aim at tt
and ss_cold and misses it at ff_hot by 0.03 dB, within the same power, at
the cost of the sum node's pole and of the Gm flatness at tt and ff_hot.

Mismatch
--------

Thirty samples of the thd bench at tt with the seed 20261 (``signoff sim
signoff/gigquad.toml thd --corner tt --samples 30 --seed 20261
--schematic``) give -68.17 to -45.08 dB with a mean of -52.19 dB and a
standard deviation of 5.53 dB, so the mean plus three standard deviations
is -35.6 dB against the aim of -43 dB. The same command gave -29.6 dB for
the first redesign and -36.4 dB for the first cut. The ten sign-off samples
(``signoff sim signoff/gigquad.toml thd --corner tt --samples 10
--schematic``) give -62.96 to -44.58 dB, so the thd_mismatch row is met on
the schematic, where the first redesign gave -37.9 dB at its worst sample.
The aim of -43 dB is still missed.

The OTA's harmonic sigmas come from the method of the note on the second
harmonic across mismatch. Each device of ota_core and adaptive_bias is
shifted by its own kit threshold sigma, one at a time, in a scratch deck of
the ota bench at tt with the outputs held, and the change of the second and
third harmonics of the output current for a 300 mV peak sine through the DC
transfer is summed as a root sum of squares. The share is each device's
part of the variance, and a pair gives the sum of both sides.

.. list-table::
   :header-rows: 1

   * - Devices
     - Kit sigma
     - Share of HD2
     - Share of HD3
   * - boost sinks (core M26, M27)
     - 0.54 mV
     - 36%
     - 0%
   * - boost fold copies (core M24, M25)
     - 0.58 mV
     - 32%
     - 0%
   * - pair (core M1, M2)
     - 0.86 mV
     - 15%
     - 0%
   * - sense devices (adaptive M5, M14)
     - 1.25 mV
     - 6%
     - 1%
   * - return sinks (adaptive M8, M17)
     - 0.84 mV
     - 4%
     - 1%
   * - fixed tails (core M3, M4)
     - 0.90 mV
     - 3%
     - 0%
   * - followers (adaptive M6, M15)
     - 0.79 mV
     - 3%
     - 0%
   * - boost diode (adaptive M19)
     - 0.87 mV
     - 0%
     - 32%
   * - sum diode (adaptive M2)
     - 1.93 mV
     - 0%
     - 27%
   * - boost copy (adaptive M3)
     - 1.72 mV
     - 0%
     - 11%
   * - boost tails (core M5, M6)
     - 0.54 mV
     - 0%
     - 6%
   * - return diode (adaptive M9)
     - 1.19 mV
     - 0%
     - 6%
   * - IBN diode (core M17)
     - 1.06 mV
     - 0%
     - 5%
   * - return copy (adaptive M4)
     - 2.72 mV
     - 0%
     - 4%
   * - cascode bias (core M20, M21)
     - 2.37, 5.31 mV
     - 0%
     - 5%
   * - standing sink (adaptive M7)
     - 1.37 mV
     - 0%
     - 2%
   * - OTA sigma, kept revision
     -
     - 1.76e-3, -55.1 dB
     - 1.07e-3, -59.4 dB
   * - OTA sigma, first redesign
     -
     - 2.39e-3
     - 2.60e-3

The second harmonic is set by the devices that copy the boost into each
side separately, the boost sinks and the boost fold copies (68% together),
whose currents swing from the standing value to the peak in moderate
inversion, and by the pair's offset on the curved Gm (15%). The third
harmonic is set by the shared sum mirror and the boost diode (adaptive M19,
M2, M3, M9 and M4, 80% together) and by the IBN mirror, which set each OTA's
boost gain against its fixed currents. The loop cancels curvature that Gm4
and Gm1 share, not a difference between them. The revision lowered the HD3
sigma by 59%, through the sum mirror at L = 8 um in like units and the
larger boost diode, and the HD2 sigma by a quarter, through the fold copies
at L = 4 um and the whole-sum return.

Each sample's harmonics grow about linearly with the device shifts, so the
mean plus three standard deviations moves with 20 log of their scale. The
aim of -43 dB needs both sigmas 7.4 dB lower, about 0.43 times the present.
At the same currents that takes about 5.5 times the gate area in the boost
sinks, the boost fold copies and the pair for HD2, and in the boost diode
and the sum mirror for HD3. The larger gates would lower the sum and fold
poles, which already lie below 2 MHz, and the fold copies' drains would
lower the Gm pole, which is 54.6 MHz at ff_hot against the 50 MHz budget. A
mirror of given bandwidth matches better only with more current, since its
copy error goes as the square root of gm over the current, and the power
bench is within 0.9 uW of the redesign's idle budget of 187.6 uW (the
specification's 250 uW limit leaves 26 uW at full swing). Meeting the aim
therefore needs more standing current in the sum mirror, the boost diode
and the boost fold, with the power that it costs, or longer devices with
their cost at 100 kHz.

The kit sigmas above and in the schematics' comments are the matching
constants of the continuous models that every bench and mismatch run
includes (3.356 mV um for nfet_01v8, 5.456 for nfet_01v8_lvt, 5.856 for
pfet_01v8 and 10.89 for pfet_01v8_lvt) over the square root of L W mult.
The continuous nfet_01v8 model also multiplies its mismatch term by its
width and length factor, 1.25 at 1 um by 3 um and 1.51 at 0.5 um by 4 um.
With that factor the same method gives an HD2 sigma of 1.99e-3, with the
boost sinks at 44%, and an HD3 sigma of 1.28e-3, with the boost diode at
35%. The binned models of the kit's ngspice library, which the project does
not simulate, give larger figures still: 7.356 mV um for nfet_01v8 of 0.42
to 0.52 um width at L = 4 to 8 um (the return and standing sinks, the fixed
tails and sinks) and 13.89 mV um in most pfet_01v8_lvt bins, that of the
sum mirror among them.

Earlier attempts on the first redesign gave, by the same method:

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
