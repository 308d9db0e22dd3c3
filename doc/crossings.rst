Crossings
=========

The sign-off run holds every row at tt, ss_cold and ff_hot. The
specification's ranges (1.62 to 1.98 V, -40 to 85 C, each process corner,
low and high passives) also allow crossings that none of those corners
covers, such as fast transistors at the low supply or slow transistors with
low passives. The ``crossings`` target of the Makefile runs each block's
shortest bench once at every crossing, the test bench at the ends of the
clock range, and the THD bench over a second draw of mismatch samples. It
runs outside CI.

Every figure in this document comes from the schematic, from the runs that
``make crossings`` makes.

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
``--at clock_period=2u,0.25u`` at tt and ff_hot_low_supply, and the mismatch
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
rows in the summary for this document. It fails today on the test and power-up
runs that the findings below describe. The rows powerup_low_supply and osc_startup_low_supply, which
run the power-up and test benches at 1.62 V, make those two benches run a
second time at 1.62 V at every crossing.

Filter, CMFB and test mode
--------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Cutoff (kHz)
     - CMFB margin, ADC tracking and idle (deg)
     - Power-up (us)
     - Noise at 85 C (uVrms)
     - Test ratio
     - Test start-up (us)
     - Test amplitude (mVpp)
   * - ss_cold_low_passives
     - 664.1
     - 67.4, 70.0
     - 3.1
     - 147
     - 0.910
     - 14.9
     - 283
   * - ss_hot
     - 386.9
     - 72.6, 75.3
     - 3.7
     - 187
     - 0.960
     - 21.6
     - 408
   * - ss_hot_low_passives
     - 545.6
     - 64.4, 66.5
     - 2.0
     - 147
     - 0.933
     - 64.1, missed
     - 207
   * - ff_hot_low_supply
     - 542.8
     - 66.0, 66.6
     - 1.4
     - 146
     - 0.928
     - 30.9
     - 244
   * - ff_hot_high_passives
     - 400.0
     - 74.6, 76.2
     - 1.0
     - 181
     - 0.962
     - 18.5
     - 518
   * - ff_cold
     - 691.7
     - 69.0, 69.8
     - 1.9
     - 142
     - 0.910
     - 14.6
     - 350
   * - ff_cold_high_passives
     - 480.4
     - 78.0, 80.1
     - 1.6
     - 181
     - 0.976
     - 14.0
     - 526
   * - sf_cold
     - 460.6
     - 78.3, 80.4
     - missed, ends 24.2 mV above VCM
     - 186
     - 0.963
     - 14.4
     - 453
   * - fs_hot
     - 569.8
     - 63.2, 65.2
     - missed, ends 24.1 mV below VCM
     - 143
     - 0.923
     - 24.1
     - 268

The benches are ac, cmfb and cmfb_idle, powerup, noise and test. Every noise
run found its operating point without the transient fallback. At 1.62 V the
crossings at 1.98 V give a power-up of 2.1 us (ff_cold), 3.2 us
(ff_cold_high_passives) and 2.6 us (ff_hot_high_passives); fs_hot at 1.62 V
ends 26.2 mV below VCM and its test start-up is 64.2 us, both missed.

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
     - 132.7
     - 50.2
     - 1.27
     - 4.57
     - 12.8
     - 1.13
   * - ss_hot
     - 1.1
     - 48.0
     - 1.31
     - 2.40
     - 22.9
     - 0.66
   * - ss_hot_low_passives
     - 4.5
     - 48.7
     - 1.05
     - 2.40
     - 22.9
     - 0.66
   * - ff_hot_low_supply
     - 4.3
     - 47.9
     - 1.11
     - 1.47
     - 19.7
     - 0.81
   * - ff_hot_high_passives
     - 5.1
     - 52.2
     - 1.42
     - 1.00
     - 20.3
     - 1.21
   * - ff_cold
     - 83.7
     - 53.8
     - 1.38
     - 0.91
     - 10.5
     - 1.46
   * - ff_cold_high_passives
     - 38.1
     - 52.9
     - 1.71
     - 0.91
     - 10.5
     - 1.46
   * - sf_cold
     - 179.3
     - 50.9
     - 1.60
     - 3.18
     - 10.8
     - 1.31
   * - fs_hot
     - 3.8
     - 51.7
     - 1.11
     - 1.14
     - 18.9
     - 1.02

The benches are ota, ota_test, tgate, comparator and bias_tree. These runs
were made with the pure integral path of the CMFB, before the lag replaced it,
and were not repeated; the CMFB sets only the output common mode of the ota
bench.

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
     - 0.935
     - 23.3
     - 8.1
   * - tt
     - 4 MHz
     - 0.935
     - 14.4
     - 2.2
   * - ff_hot_low_supply
     - 0.5 MHz
     - 0.928
     - 36.4
     - 6.2
   * - ff_hot_low_supply
     - 4 MHz
     - 0.928
     - 23.6
     - 1.7

ff_hot_low_supply is the crossing with the longest start-up that still meets
its row; the clock range was not run at ss_hot_low_passives, where start-up
misses at 1 MHz already. The sequence of test_ctrl counts clock periods before
the kick, so start-up grows by 5.5 us at 0.5 MHz at both corners and stays
within the specification's 50 us.

Mismatch
--------

The mismatch run of the target draws 30 samples at tt with the seed 20261.
It has not been completed for the present CMFB. A first run was stopped after
eight samples, which ranged from -51.4 to -36.4 dB with three above -40 dB
and led to the note on the CMFB windup under mismatch; that run used the
pure integral path, which the lag has since replaced.

With the lag, the ten samples of the sign-off run (``signoff sim
signoff/gigquad.toml thd --corner tt --samples 10``) range from -47.5 to
-39.7 dB, and the row thd_mismatch stands in signoff/pending.

Findings
--------

The cutoff lies between 387 and 692 kHz over the crossings. The
specification sets the untrimmed cutoff at tt alone, and the test-mode ratio,
which follows the cutoff of the same corner, stays between 0.910 and 0.976 at
every crossing.

At ss_hot_low_passives, and at fs transistors with 1.62 V and 85 C (the run
of fs_hot at 1.62 V), the test mode misses its start-up, 64.1 and 64.2 us
against 50 us. Gm3t Rt is 1.05 at ss_hot_low_passives and the oscillation
settles near 207 mVpp. The cause is the linear range of the damping OTA at its
test bias, which the note on the test loop gain explains; the row
test_loop_gain stands in signoff/pending for it.

At sf_cold and fs_hot the outputs settle 24.2 mV above and 24.1 mV below VCM
(26.2 mV below at fs with 1.62 V), so the power-up bench finds no time at
which they stay within 20 mV. These are the crossings where the fold needs
the least and the most current from the CMFB, and the lag that now replaces
the pure integrator has a finite DC gain, which the note on the CMFB windup
under mismatch explains. The pure integrator held both within 5 mV.

The OTA's Gm flatness and least branch current miss their rows at every
crossing, by the most at sf_cold (179%) and ss_cold_low_passives (133%), and
its DC gain falls to 47.9 to 48.7 dB at the hot crossings at 1.62 V. These
belong to the sense stage and the fold of the OTA and stand in
signoff/pending with those rows.

The latches of test_ctrl flipped at ff_hot_low_supply, which the charge
tolerance of the test and power-up benches now prevents, and that crossing is
kept as the rows osc_startup_low_supply and powerup_low_supply at ff_hot with
1.62 V. The first integral path of the CMFB left the outputs 31 mV above VCM
at sf_cold and a phase margin of 56.6 deg at fs_hot; the margin was mended
and the offset came back in the smaller form above. The locked corners cannot
reach those processes, so this target is what covers them.

The kick source of the bias tree leaks 29 nA when off at ff_hot_low_supply,
at the top of its bench's sweep (1.5 V at the kick output, against about
1.3 V at the highest peak of node A). No row holds it.
