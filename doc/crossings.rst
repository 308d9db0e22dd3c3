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
cells simulated from their extracted layout.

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
rows in the summary for this document. It fails today on the power-up run at
sf_cold that the findings below describe. The rows powerup_low_supply and osc_startup_low_supply, which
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
     - 638.9
     - -70.7
     - 55.4, 55.6
     - 3.5
     - 138
     - 0.936
     - 13.4
     - 357
   * - ss_hot
     - 373.7
     - -64.4
     - 62.0, 62.1
     - 4.4
     - 191
     - 0.994
     - 16.4
     - 501
   * - ss_hot_low_passives
     - 560.9
     - -64.2
     - 51.6, 51.9
     - 2.5
     - 138
     - 0.936
     - 18.5
     - 329
   * - ff_hot_low_supply
     - 554.6
     - -62.4
     - 51.5, 51.6
     - 2.1
     - 138
     - 0.933
     - 16.8
     - 366
   * - ff_hot_high_passives
     - 379.7
     - -65.6
     - 62.4, 62.5
     - 0.8
     - 190
     - 0.991
     - 13.6
     - 584
   * - ff_cold
     - 653.6
     - -66.6
     - 55.3, 55.5
     - 1.0
     - 136
     - 0.936
     - 11.6
     - 404
   * - ff_cold_high_passives
     - 427.8
     - -64.9
     - 66.5, 66.6
     - 2.3
     - 190
     - 1.001
     - 12.5
     - 555
   * - sf_cold
     - 418.3
     - -65.3
     - 63.1, 63.3
     - missed, ends 20.5 mV below VCM
     - 192
     - 0.998
     - 12.7
     - 502
   * - fs_hot
     - 575.6
     - -67.0
     - 48.7, 49.0
     - 1.2
     - 135
     - 0.934
     - 16.3
     - 377

The benches are ac, thd, cmfb and cmfb_idle, powerup, noise and test. Every
noise run found its operating point without the transient fallback, the
runs at ff_hot_high_passives and ff_cold_high_passives only after the noise
deck's operating point was allowed 2000 iterations (the note on the noise
operating point). The other seven noise runs were made with the earlier 500
iterations, and converged by gmin stepping. At
1.62 V the crossings at 1.98 V give a power-up of 2.9 us (ff_cold), 4.4 us
(ff_cold_high_passives), 3.6 us (ff_hot_high_passives) and 2.1 us (fs_hot),
and test start-ups of at most 18.6 us (fs_hot); sf_cold at 1.62 V is the
crossing itself.

The crossing run made before the kit's logic cells were simulated from their
extracted layout and before the extraction was sorted gave a test start-up of
24.9 us and an amplitude of 552 mVpp at ff_cold_high_passives, where this run
gives 12.5 us and 555 mVpp. No other figure of the three tables moved by more
than one unit of its last digit.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Crossing
     - OTA Gm flatness (%)
     - OTA DC gain (dB)
     - Gm3t Rt
     - Gate on-resistance (kOhm)
     - Comparator hysteresis (mV)
     - Bias tree error (%)
   * - ss_cold_low_passives
     - 10.99
     - 58.3
     - 1.21
     - 4.57
     - 12.8
     - 1.13
   * - ss_hot
     - 1.02
     - 56.8
     - 1.27
     - 2.40
     - 22.9
     - 0.66
   * - ss_hot_low_passives
     - 8.60
     - 57.9
     - 1.07
     - 2.40
     - 22.9
     - 0.66
   * - ff_hot_low_supply
     - 6.32
     - 55.9
     - 1.13
     - 1.47
     - 19.7
     - 0.81
   * - ff_hot_high_passives
     - 2.80
     - 58.0
     - 1.37
     - 1.00
     - 20.3
     - 1.21
   * - ff_cold
     - 5.89
     - 58.5
     - 1.32
     - 0.91
     - 10.5
     - 1.46
   * - ff_cold_high_passives
     - 5.69
     - 57.1
     - 1.54
     - 0.91
     - 10.5
     - 1.46
   * - sf_cold
     - 3.33
     - 55.6
     - 1.47
     - 3.18
     - 10.8
     - 1.31
   * - fs_hot
     - 5.04
     - 60.6
     - 1.12
     - 1.14
     - 18.9
     - 1.02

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
     - 0.966
     - 17.2
     - 8.4
   * - tt
     - 4 MHz
     - 0.966
     - 10.5
     - 2.3
   * - ss_hot_low_passives
     - 0.5 MHz
     - 0.935
     - 23.9
     - 8.1
   * - ss_hot_low_passives
     - 4 MHz
     - 0.935
     - 15.2
     - 2.1

ss_hot_low_passives is the crossing with the lowest Gm3t Rt and one of the
longest start-ups. The sequence of test_ctrl counts clock periods before the
kick, so start-up grows by about 5.5 us at 0.5 MHz and stays within the
specification's 50 us.

Mismatch
--------

The mismatch run of the target draws 30 samples at tt with the seed 20261
(``signoff sim signoff/gigquad.toml thd --corner tt --samples 30 --seed
20261``). The 30 samples range from -63.5 to -41.9 dB with a median of
-51.0 dB, all within the specification's -40 dB. Sample 17 is the worst and
the only one above the design's aim of -43 dB for the drawn OTA, by 1.1 dB,
and the next three give -44.0, -44.2 and -44.5 dB. The nominal run of the
same target gives -67.9 dB. The note on the second harmonic across mismatch
gives the devices that set the spread.

The ten samples of the sign-off run (``signoff run signoff/gigquad.toml``)
range from -62.3 to -44.6 dB. Each device's draw follows its place in the
netlist, so these 30 samples, drawn on the sorted extraction, are not the
draws of the earlier crossing run, which gave -60.2 to -44.0 dB with a median
of -53.6 dB on the extraction's earlier device order.

Findings
--------

The THD lies between -70.7 and -62.4 dB at every crossing, the worst at
ff_hot_low_supply, and the common-mode loop keeps at least 48.7 deg of
margin (fs_hot). The cutoff lies between 374 and 654 kHz over the crossings.
The specification sets the untrimmed cutoff at tt alone, and the test ratio,
which follows the cutoff of the same corner, stays between 0.933 and 1.001
with start-up within 18.5 us at the 1 MHz clock. The largest test amplitude, 584 mVpp at
ff_hot_high_passives, stays under the 600 mVpp of the osc_amplitude row,
which the sign-off corners hold.

At sf_cold the outputs settle 20.5 mV below VCM, so the power-up bench finds
no time at which they stay within 20 mV. This is the crossing where the fold
needs the most current from the CMFB, and the lag of the CMFB's integral path
has a finite DC gain, which the note on the CMFB windup under mismatch
explains. It stands in signoff/pending as a crossing miss. No locked corner
reaches the sf process, so this target is what covers it.

The OTA's Gm flatness misses its 1% at every crossing but ss_hot, by the
most at ss_cold_low_passives (11.0%) and ss_hot_low_passives (8.6%), and
Gm3t Rt stays between 1.07 and 1.54 against the planned 1.8. Both stand in
signoff/pending with their rows.
