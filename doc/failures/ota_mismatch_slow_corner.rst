Second harmonic across mismatch at ss_cold
==========================================

Sixty samples of the sign-off draw of mismatch at ss_cold, with the extracted
OTA in all four places, gave THD of -63.26 to -38.95 dB at 5 kHz and
600 mVpp, and sample 49 missed the -40 dB limit with a second harmonic of
-39.00 dBc and a third of -58.3 dBc (``make mismatch``, which runs ``signoff
sim mismatch/gigquad.toml thd --corner C --samples 60``). The same draw at
ff_hot gave -65.22 to -42.13 dB. The sign-off run holds its ten mismatch
samples at tt alone, where they gave -60.47 to -41.9 dB, so no bench of CI
reached the case.

Cause
-----

The boost sinks (core M26, M27) copied 2.6 times the boost diode's current
into the bottom of each output branch, and the boost fold copies (core M24,
M25) copied 5.1 times it into each fold, the tails' boost and the sinks'
together. A copy error of a current that grows with the square of the
input is an even function of the input in the differential output current.
The boost sinks ran near moderate inversion at about 2 uA, where a threshold
error of the kit's sigma moves the current most, and at -40 C their gm over
the current rises further.

The method of the note on the second harmonic across mismatch (each device
of ota_core and adaptive_bias shifted by its own kit threshold sigma in a
scratch deck of the ota bench, the second harmonic of the output current for
a 300 mV peak sine through the DC transfer, summed as a root sum of squares)
gave an HD2 sigma of 1.90e-3 at ss_cold against 1.76e-3 at tt, with the
boost sinks at 43%, the boost fold copies at 34% and the pair at 10%. The
same scratch deck run over 60 samples of the sign-off draw, which includes
every mismatch term of the kit's models, gave 2.65e-3 at ss_cold, 2.30e-3 at
tt and 2.20e-3 at ff_hot, all on the schematic.

Fix
---

The boost sinks are removed, and the output branch now carries a fixed sink
alone. The fold copies return only the tails' boost, and the output branch
no longer carries any current that grows with the boost, so no copy of the
boost differs between the two sides except in the fold copies.

* The fixed sinks (core M15, M16) are 30 units of the IBN mirror's
  0.5 um by 4 um, 6 uA, at least the 1.2 times the 4.5 uA peak current that
  the architecture's budget asks for. They keep the output branch at 1.1 uA
  or more at +/-300 mV at the three corners, on the schematic with the
  outputs held.
* The boost fold copies (core M24, M25) are 9 units of the fold diode's
  1.5 um by 4 um, 4.5 times its current, which matches the boost tails'
  2.6 times the boost diode through the 0.6 of core M29.
* The fixed folds (core M7, M8) are 26 units of the IBP mirror, 5.2 uA, so
  that the CMFB's fold sources (core M9, M10) keep 1.84 uA at tt, as before.

The OTA is drawn again with the sinks in four NMOS rows and the
fixed folds in three PMOS rows (the OTA layout note). The cell is 222.6 um
by 373.1 um against 354.0 um before, and DRC and LVS pass.

Attempts
--------

The candidates were netlists written by a script from the schematic in
build/, run in the scratch deck above and, in place of the OTA's schematic,
in the thd bench through a copy of the sign-off configuration with 60
samples at ss_cold. The OTA figures are from the scratch deck at ss_cold
with the outputs held at VCM, the branch current being the least current of
the PMOS cascodes over +/-300 mV.

.. list-table::
   :header-rows: 1

   * - Candidate
     - OTA HD2 sigma, 60 samples
     - Output branch at 300 mV
     - THD, 60 samples at ss_cold, schematic
   * - Before
     - 2.65e-3
     - 0.65 uA, down to 0 across the samples
     - not run on the schematic, -63.26 to -38.95 dB extracted
   * - No boost sinks, fixed sinks of 27 units (5.4 uA), fixed folds of
       24 units
     - 1.41e-3
     - 0.73 uA
     - -69.21 to -33.85 dB, one sample outside
   * - The same with fixed sinks of 30 units (6 uA) and fixed folds of
       26 units (kept)
     - 1.42e-3
     - 1.11 uA
     - -69.34 to -44.60 dB

The first attempt halved the second harmonic's spread, but at sample 16 the
output branch of Gm1 and of Gm3 cut off at the negative peak of the output,
where the current of their PMOS cascodes fell to 0.2 nA and 0.5 pA, and the
output overshot to -340 mV. The next worst sample gave -43.73 dB. With a
fixed sink the branch keeps the sink's current less the peak output
current, and 5.4 uA left only 0.73 uA of it at ss_cold before mismatch,
while the boost sinks had added their part at the peak. The kept sinks
of 6 uA keep 1.11 uA at ss_cold and 1.16 uA at tt and ff_hot.

The second harmonic that remains comes from the boost fold copies (35% at
tt by the sensitivity method, HD2 sigma 1.22e-3), the pair's offset on the
curved Gm (31%), the sense devices (13%) and the return sinks (8%). The third
harmonic's sigma, set by the shared sum mirror and the boost diode, is
1.05e-3, as before.

Results
-------

The sign-off run (``signoff run signoff/gigquad.toml``, extracted OTA) and
``make mismatch`` (the same draw at ss_cold and ff_hot, extracted OTA) give
the figures below. At ss_cold the worst sample is sample 54, with a second
harmonic of -44.98 dBc, and at ff_hot sample 17. Sample 49 at ss_cold gives
-53.6 dB, but it is no longer the same draw, since each device's draw
follows its place in the netlist, which the change of the device list
moved.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - THD at 5 kHz, mismatch run
     - -62.43 to -46.92 dB, 10 samples
     - -65.98 to -44.30 dB, 60 samples
     - -70.21 to -44.62 dB, 60 samples
   * - THD at 5 kHz, no mismatch
     - -74.04 dB
     - -73.24 dB
     - -73.53 dB
   * - THD at 50 kHz
     - -54.52 dB
     - -52.66 dB
     - -54.35 dB
   * - THD at 100 kHz (stretch row, -40 dB)
     - -41.09 dB
     - -41.99 dB
     - -40.12 dB
   * - Input noise at 85 C
     - 181.2 uVrms
     - 216.5 uVrms
     - 151.1 uVrms
   * - CMFB phase margin
     - 61.7 deg
     - 69.1 deg
     - 54.2 deg
   * - OTA DC gain, Gm pole
     - 56.7 dB, 62.9 MHz
     - 55.1 dB, 84.2 MHz
     - 57.5 dB, 51.5 MHz
   * - Gm3t Rt in test mode
     - 1.78
     - 1.97
     - 1.56

The fixed sinks cost power. The power bench at tt gives 238.6 uW at full
swing and 215.2 uW idle, against 223.9 and 186.9 uW before, within the
250 uW limit, and the OTA draws 24.2 uA idle at tt against 20.3 uA. The
larger sink current raises the input noise by about 11% and lowers the
OTA's DC gain by 5.6 dB, both within their rows. The boost node no longer
carries the 26 units of the boost sinks, and its pole rose from 2.8, 3.3 and
4.4 MHz to 5.3, 6.3 and 8.4 MHz at 0, 150 and 300 mV at tt. The fold
diode's pole rose from 0.90, 1.02 and 1.24 MHz to 1.68, 1.88 and 2.37 MHz,
since its copies are half as many, and the THD at 100 kHz now meets the
stretch row's -40 dB at the three corners, where it gave -36.7 to -37.7 dB
before. The poles are from the method of the note on the boost lag across
the passband, on the schematic.
