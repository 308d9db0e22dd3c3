Crossings
=========

The sign-off run holds every row at tt, ss_cold and ff_hot. The
specification's ranges (1.62 to 1.98 V, -40 to 85 C, each process corner,
low and high passives) also allow crossings that none of those corners
covers, such as fast transistors at the low supply or slow transistors with
low passives. The ``crossings`` target of the Makefile runs each block's
shortest bench once at every crossing, the thd bench, the test bench at the ends of the
clock range, and the THD bench over a second draw of mismatch samples. It
runs outside CI.

Every figure in this document comes from the runs that ``make crossings``
made with the drawn OTA's extraction in all four places and the kit's logic
cells simulated from their extracted layout, on the adaptive bias redesigned
for bandwidth and its present drawing, whose trunks stand among the rows.

Corners
-------

The crossings are listed in crossings/corners.toml, and
crossings/gigquad.toml adds them to the sign-off configuration.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_low_passives
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ss_hot_low_passives
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_hot_high_passives
     - ff
     - 1.98 V
     - 85 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ff_cold_high_passives
     - ff
     - 1.98 V
     - -40 C
     - high
   * - sf_cold
     - sf
     - 1.62 V
     - -40 C
     - high
   * - fs_hot
     - fs
     - 1.98 V
     - 85 C
     - low

Running
-------

The target takes the affinity of its caller and runs in parallel with make's
own jobs, for example::

    taskset -c 3-5 make -j3 crossings

Each run is ``signoff sim crossings/gigquad.toml BENCH --corner NAME
--samples 0`` and leaves its output in build/crossings/BENCH.NAME.log, with
the exit status as the last line, and its run folder under
build/crossings/runs. The clock range runs the test bench with
``--at clock_period=2u,0.25u`` at tt and ss_hot_low_passives, and the mismatch
run is ``signoff sim signoff/gigquad.toml thd --corner tt --samples 30 --seed
20261``, which the target makes after the others because it runs its own
workers.
build/crossings/summary.txt collects every figure and every row that was met
or missed.

signoff sim judges every row at every corner that it is given, so the
cutoff row, which the specification sets at tt alone, reads as missed at most
crossings, and the exit status of such a run is 1. The target therefore fails
only where a run printed no figure, where a post script failed, or where an
operating point came from ngspice's transient fallback, and leaves the missed
rows in the summary for this document. The rows powerup_low_supply and osc_startup_low_supply, which
run the power-up and test benches at 1.62 V, make those two benches run a
second time at 1.62 V at every crossing.

Filter, CMFB and test mode
--------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Cutoff (kHz)
     - THD (dB)
     - CMFB margin, ADC tracking and idle (deg)
     - Power-up (us)
     - Noise at 85 C (uVrms)
     - Test ratio
     - Test start-up (us)
     - Test amplitude (mVpp)
   * - ss_cold_low_passives
     - 625.4
     - -69.3
     - 58.4, 58.4
     - 4.4
     - 137
     - 0.956
     - 10.2
     - 425
   * - ss_hot
     - 367.2
     - -71.0
     - 64.3, 64.3
     - 3.9
     - 194
     - 1.022
     - 11.0
     - 600
   * - ss_hot_low_passives
     - 551.8
     - -70.4
     - 54.3, 54.4
     - 3.7
     - 137
     - 0.952
     - 11.0
     - 420
   * - ff_hot_low_supply
     - 548.7
     - -67.8
     - 53.5, 53.5
     - 3.3
     - 138
     - 0.954
     - 11.0
     - 466
   * - ff_hot_high_passives
     - 372.6
     - -70.7
     - 63.3, 63.4
     - 4.2
     - 193
     - 1.024
     - 10.9
     - 696
   * - ff_cold
     - 640.3
     - -70.6
     - 56.8, 56.9
     - 3.3
     - 136
     - 0.958
     - 8.4
     - 486
   * - ff_cold_high_passives
     - 419.1
     - -69.0
     - 67.7, 67.7
     - 4.3
     - 193
     - 1.031
     - 10.1
     - 657
   * - sf_cold
     - 409.5
     - -70.4
     - 67.3, 67.3
     - 4.1
     - 195
     - 1.032
     - 10.3
     - 582
   * - fs_hot
     - 564.3
     - -73.9
     - 50.1, 50.2
     - 2.7
     - 136
     - 0.951
     - 10.8
     - 468

The benches are ac, thd, cmfb and cmfb_idle, powerup, noise and test. Every
noise run found its operating point without the transient fallback. At
1.62 V the crossings at 1.98 V give a power-up of at most 4.1 us (ff_cold)
and test start-ups of at most 11.1 us (ff_hot_high_passives), with test
amplitudes of 658 mVpp at ff_hot_high_passives, 614 mVpp at
ff_cold_high_passives and 600.2 mVpp at ss_hot; sf_cold at 1.62 V is the
crossing itself.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Crossing
     - OTA Gm flatness (%)
     - OTA DC gain (dB)
     - Gm pole (MHz)
     - Gm3t Rt
     - Gate on-resistance (kOhm)
     - Comparator hysteresis (mV)
     - Bias tree error (%)
   * - ss_cold_low_passives
     - 12.97
     - 61.9
     - 59.0
     - 1.64
     - 4.57
     - 12.8
     - 2.92
   * - ss_hot
     - 1.28
     - 60.4
     - 51.9
     - 1.74
     - 2.40
     - 22.9
     - 4.48
   * - ss_hot_low_passives
     - 8.63
     - 61.4
     - 45.5
     - 1.41
     - 2.40
     - 22.9
     - 4.48
   * - ff_hot_low_supply
     - 5.74
     - 59.9
     - 44.8
     - 1.52
     - 1.47
     - 19.7
     - 4.14
   * - ff_hot_high_passives
     - 2.73
     - 62.1
     - 53.0
     - 1.93
     - 1.00
     - 20.3
     - 3.70
   * - ff_cold
     - 7.17
     - 62.5
     - 61.4
     - 1.85
     - 0.91
     - 10.5
     - 2.11
   * - ff_cold_high_passives
     - 3.64
     - 61.1
     - 72.6
     - 2.23
     - 0.91
     - 10.5
     - 2.11
   * - sf_cold
     - 2.88
     - 59.3
     - 66.9
     - 2.07
     - 3.18
     - 10.8
     - 2.69
   * - fs_hot
     - 5.84
     - 64.4
     - 46.4
     - 1.52
     - 1.14
     - 18.9
     - 4.08

The benches are ota, ota_test, tgate, comparator and bias_tree.

Clock range
-----------

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock
     - Test ratio
     - Start-up (us)
     - Recovery (us)
   * - tt
     - 0.5 MHz
     - 0.992
     - 15.1
     - 8.6
   * - tt
     - 4 MHz
     - 0.991
     - 6.3
     - 2.0
   * - ss_hot_low_passives
     - 0.5 MHz
     - 0.952
     - 16.5
     - 8.2
   * - ss_hot_low_passives
     - 4 MHz
     - 0.952
     - 7.6
     - 2.2

ss_hot_low_passives is the crossing with the lowest Gm3t Rt and one of the
longest start-ups. The sequence of test_ctrl counts clock periods before the
kick, so start-up grows by about 5.5 us at 0.5 MHz and stays within the
specification's 50 us.

Mismatch
--------

The mismatch run of the target draws 30 samples at tt with the seed 20261
(``signoff sim signoff/gigquad.toml thd --corner tt --samples 30 --seed
20261``). The 30 samples range from -64.6 to -44.6 dB with a median of
-49.4 dB, all within the specification's -40 dB, and the next three give
-44.8, -45.1 and -45.2 dB. Their mean is -50.7 dB and their standard
deviation 5.4 dB, so the mean plus three standard deviations is -34.6 dB,
against the aim of -43 dB that stands in signoff/pending. The nominal run
of the same target gives -75.5 dB. The note on the boost lag across the
passband gives the devices that set the spread.

The ten samples of the sign-off run (``signoff run signoff/gigquad.toml``)
range from -60.5 to -41.9 dB. Each device's draw follows its place in the
netlist, so the two runs draw different samples.

Findings
--------

The THD lies between -73.9 and -67.8 dB at every crossing, the worst at
ff_hot_low_supply, and the common-mode loop keeps at least 50.1 deg of
margin (fs_hot). The cutoff lies between 367 and 640 kHz over the crossings.
The specification sets the untrimmed cutoff at tt alone, and the test ratio,
which follows the cutoff of the same corner, stays between 0.951 and 1.032
with start-up within 11.1 us at the 1 MHz clock. The outputs settle within
4.4 us of the supply ramp at every crossing, sf_cold included, where the
first boost path left them 20.5 mV below VCM.

The test amplitude misses the 600 mVpp of the osc_amplitude row at three
crossings: 696 mVpp at ff_hot_high_passives, 657 mVpp at
ff_cold_high_passives and 600.2 mVpp at ss_hot, the crossings with the high
passives, whose Rt is largest. The boost tails' standing current stays on in
test mode, so the damping OTA's saturation current is about 1.75 uA against
the plan's 1 uA, and the amplitude follows its product with Rt. The sign-off
corners hold the row, with 570 mVpp at ss_cold. This stands in
signoff/pending as a crossing miss, and the design review's case 30 gives
the fix asked of the next issue.

The OTA's Gm flatness misses its 1% at every crossing, by the most at
ss_cold_low_passives (13.0%) and ss_hot_low_passives (8.6%), and Gm3t Rt
lies between 1.41 and 2.23 against the planned 1.8 and the 1.3 that
start-up needs. Both stand in signoff/pending with their rows. The Gm pole
falls to 44.8 MHz at ff_hot_low_supply against the plan's 50 MHz, which
costs the common-mode loop's margin at that crossing (53.5 deg).
