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
cells simulated from their extracted layout, on the present OTA, whose
output branch has a fixed sink and no boost sink, and its present drawing.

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
     - 619.3
     - -68.6
     - 59.3, 59.4
     - 4.3
     - 154
     - 0.970
     - 10.2
     - 408
   * - ss_hot
     - 364.2
     - -67.6
     - 65.1, 65.2
     - 4.4
     - 217
     - 1.031
     - 11.0
     - 580
   * - ss_hot_low_passives
     - 547.2
     - -65.7
     - 55.4, 55.5
     - 2.4
     - 154
     - 0.963
     - 11.0
     - 407
   * - ff_hot_low_supply
     - 541.5
     - -64.5
     - 54.8, 54.9
     - 1.1
     - 154
     - 0.967
     - 11.0
     - 445
   * - ff_hot_high_passives
     - 367.9
     - -71.9
     - 64.5, 64.6
     - 3.4
     - 214
     - 1.039
     - 10.9
     - 661
   * - ff_cold
     - 632.6
     - -68.9
     - 58.2, 58.3
     - 2.3
     - 151
     - 0.976
     - 8.5
     - 461
   * - ff_cold_high_passives
     - 413.6
     - -70.3
     - 68.8, 68.9
     - 0.3
     - 214
     - 1.051
     - 10.2
     - 620
   * - sf_cold
     - 404.9
     - -73.8
     - 69.0, 69.0
     - 6.4
     - 218
     - 1.044
     - 10.3
     - 557
   * - fs_hot
     - 559.0
     - -71.3
     - 51.3, 51.4
     - 2.3
     - 150
     - 0.963
     - 10.8
     - 452

The benches are ac, thd, cmfb and cmfb_idle, powerup, noise and test. Every
noise run found its operating point without the transient fallback. At
1.62 V the crossings at 1.98 V give a power-up of at most 5.3 us
(ff_cold_high_passives) and test start-ups of at most 11.1 us
(ff_hot_high_passives), with test amplitudes of 627 mVpp at
ff_hot_high_passives and 583 mVpp at ff_cold_high_passives.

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
     - 13.66
     - 56.6
     - 68.7
     - 1.63
     - 4.57
     - 12.8
     - 2.92
   * - ss_hot
     - 1.28
     - 55.0
     - 60.1
     - 1.73
     - 2.40
     - 22.9
     - 4.48
   * - ss_hot_low_passives
     - 8.66
     - 56.2
     - 51.8
     - 1.40
     - 2.40
     - 22.9
     - 4.48
   * - ff_hot_low_supply
     - 5.52
     - 54.0
     - 50.1
     - 1.50
     - 1.47
     - 19.7
     - 4.14
   * - ff_hot_high_passives
     - 2.84
     - 56.1
     - 59.1
     - 1.91
     - 1.00
     - 20.3
     - 3.70
   * - ff_cold
     - 8.88
     - 56.8
     - 68.1
     - 1.83
     - 0.91
     - 10.5
     - 2.11
   * - ff_cold_high_passives
     - 3.83
     - 55.3
     - 82.0
     - 2.20
     - 0.91
     - 10.5
     - 2.11
   * - sf_cold
     - 2.77
     - 53.6
     - 80.3
     - 2.04
     - 3.18
     - 10.8
     - 2.69
   * - fs_hot
     - 5.96
     - 58.9
     - 51.3
     - 1.51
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
     - 1.004
     - 15.2
     - 8.4
   * - tt
     - 4 MHz
     - 1.004
     - 6.3
     - 1.9
   * - ss_hot_low_passives
     - 0.5 MHz
     - 0.963
     - 16.5
     - 8.0
   * - ss_hot_low_passives
     - 4 MHz
     - 0.963
     - 7.6
     - 2.0

ss_hot_low_passives is the crossing with the lowest Gm3t Rt and one of the
longest start-ups. The sequence of test_ctrl counts clock periods before the
kick, so start-up grows by about 5.5 us at 0.5 MHz and stays within the
specification's 50 us.

Mismatch
--------

The mismatch run of the target draws 30 samples at tt with the seed 20261
(``signoff sim signoff/gigquad.toml thd --corner tt --samples 30 --seed
20261``). The 30 samples range from -64.9 to -47.5 dB with a median of
-52.7 dB, all within the specification's -40 dB, and the next three give
-47.5, -47.6 and -47.8 dB. Their mean is -53.8 dB and their standard
deviation 5.0 dB, so the mean plus three standard deviations is -38.6 dB,
against the aim of -43 dB that stands in signoff/pending. The nominal run
of the same target gives -74.0 dB. The note on the second harmonic across
mismatch at ss_cold gives the devices that set the spread.

The ten samples of the sign-off run (``signoff run signoff/gigquad.toml``)
range from -62.4 to -46.9 dB. Each device's draw follows its place in the
netlist, so the two runs draw different samples. ``make mismatch`` runs the
sign-off run's draw over 60 samples at ss_cold and at ff_hot, outside this
target, and gives -66.0 to -44.3 dB and -70.2 to -44.6 dB.

Findings
--------

The THD lies between -73.8 and -64.5 dB at every crossing, the worst at
ff_hot_low_supply, and the common-mode loop keeps at least 51.3 deg of
margin (fs_hot). The cutoff lies between 364 and 633 kHz over the crossings.
The specification sets the untrimmed cutoff at tt alone, and the test ratio,
which follows the cutoff of the same corner, stays between 0.963 and 1.051
with start-up within 11.1 us at the 1 MHz clock. The outputs settle within
6.4 us of the supply ramp at every crossing, sf_cold included, where the
first boost path left them 20.5 mV below VCM.

The test amplitude misses the 600 mVpp of the osc_amplitude row at two
crossings: 661 mVpp at ff_hot_high_passives and 620 mVpp at
ff_cold_high_passives, the crossings with the high passives at 1.98 V, whose
Rt is largest. The boost tails' standing current stays on in
test mode, so the damping OTA's saturation current is about 1.75 uA against
the plan's 1 uA, and the amplitude follows its product with Rt. The sign-off
corners hold the row, with 549 mVpp at ss_cold. This stands in
signoff/pending as a crossing miss, and the design review's case 30 gives
the fix.

The OTA's Gm flatness misses its 1% at every crossing, by the most at
ss_cold_low_passives (13.7%), ff_cold (8.9%) and ss_hot_low_passives
(8.7%), and Gm3t Rt lies between 1.40 and 2.20 against the planned 1.8 and
the 1.3 that start-up needs. Both stand in signoff/pending with their rows.
The Gm pole is lowest at ff_hot_low_supply, 50.1 MHz against the plan's
50 MHz, where the common-mode loop keeps 54.8 deg.
