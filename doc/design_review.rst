Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand and with
behavioural loop models and ran no circuit simulation. The table keeps each
finding with its failing case, its severity, the fix or the reason for none,
and the run that now covers it. A second reading of the plan, again without
simulation, added the cases R1 to R4.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 35 uS an OTA must deliver 10.5 uA at full scale against a 14 uA
       budget for the whole OTA, so it clips at 90 to 140 mV of input.
     - blocks thd or power
     - Gm of 15 uS with CA 6.75 pF and CB 3.38 pF, every tail and output
       branch sized for 1.2 times the 4.5 uA peak.
     - ``thd`` and ``power`` rows, and the ``ota`` bench's Gm flatness,
       where a starved branch would show
   * - 2
     - The ADC's 1 pF differential load at node B was left out of CB, so Q
       became 0.75 and the test ratio fell to 0.90.
     - risks osc_ratio
     - CA and CB count every load and parasitic in place, the OTA's second
       pole lies above 50 MHz.
     - ``ac`` and ``test`` rows at every corner
   * - 3
     - With the test tail at one eighth, Gm3t Rt was 0.64 to 1.2 at ff_hot,
       so the oscillator did not start.
     - blocks osc rows
     - Test bias of one half. Gm3t Rt is about 1.4 at tt and 1.3 at
       ff_hot, below the planned 1.8. With the redesigned OTA and Rt of
       123 kOhm it is 1.15 to 1.42, and start-up takes at most 18.6 us at
       the corners and the crossings run.
     - ``test`` bench (``amplitude_mvpp``, ``startup_us``) at every corner
   * - 4
     - With its sense stage on, the damping OTA's current grows faster than
       Rt's, and the loop relaxes at 0.43 to 0.60 of f0.
     - blocks osc_ratio
     - TEST_BIAS also switches off the damping OTA's sense stage and its
       CMFB adaptive leg.
     - ``test`` bench, and the planted fault that leaves the sense stage on
       in test mode
   * - 5
     - A kick of two clock cycles cancels itself, and start-up took 28 us at
       1 MHz.
     - costs osc_startup margin
     - The kick current steps on one cycle after the reversal and stays
       until exit.
     - ``test`` bench at 1 MHz, and at 0.5 and 4 MHz in ``make crossings``
   * - 6
     - Standard-threshold gates are off near VCM at ss_cold.
     - risks osc rows and Q
     - LVT devices in every signal switch.
     - ``tgate`` bench of on-resistance against voltage at every corner
   * - 7
     - Breaking one of the two CMFB loops of a node reads 53 deg where the
       combined loop has 25 deg, and node A had no common-mode load.
     - risks cmfb_phase_margin
     - One injection breaks both CMFB outputs of a node, and node A carries
       2 pF of MIM to VSS on each side.
     - ``cmfb`` bench at every corner
   * - 8
     - The loop cancels curvature shared by the OTAs, so the THD rows cannot
       show whether the adaptive bias works.
     - hides a broken block
     - Gm flatness of each OTA over +/-300 mV in its own row.
     - ``ota`` bench (``gm_flat_pct``), missed and listed; ``model_fit``
       bench (``ota_thd_db``, each OTA's fitted curve) and its fault
       sense_device_width
   * - 9
     - The source may sit 50 mV low, so the lowest Gm4 gate at ss_cold is
       VCM - 200 mV.
     - costs margin
     - Gm4 tails and VCM sized for VCM - 200 mV.
     - ``thd_cm`` and ``ac_cm`` benches at every corner (see R2)
   * - 10
     - At 85 C and ss the integrated noise rises about 20%, to 439 uVrms at
       13 uS and an excess factor of 50.
     - blocks noise
     - Excess factor of at most 25 at 15 uS.
     - ``noise`` bench at 85 C at every corner
   * - 11
     - Leaving test mode, the output overshoots to 0.47 to 0.60 V
       differential and settles in about 5 us.
     - no row
     - Recorded, and the datasheet gives the recovery time.
     - ``test`` bench (``recovery_us``)
   * - 12
     - A model fit residual of 0.1% alone gives about -60 dB, close to the
       THD it is compared with.
     - risks model_thd
     - Fit residual under 0.03% of full-scale current.
     - ``model`` bench (``fit_residual_pct``), row model_fit_residual

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The THD rows run on schematics only, so output headroom lost to the
       drawn OTA's wiring would pass unseen.
     - hides a binding row
     - The thd bench, its mismatch run and the stretch row take the
       extracted OTA in all four places.
     - every filter bench of ``signoff run signoff/gigquad.toml``
   * - R2
     - No bench applies the 50 mV input common-mode offset that the port
       allows, which sets Gm4's tail headroom.
     - risks thd
     - The thd and ac benches run again with the input common mode 50 mV
       below and above VCM, and report the worse figure.
     - ``thd_cm`` and ``ac_cm`` benches at every corner
   * - R3
     - A differential input held during test mode drives node A through Gm4,
       and the damping OTA then sits saturated, so the loop does not
       oscillate.
     - blocks osc rows in production
     - In test mode the input gates open and Gm4's inputs are tied to VCM
       through LVT gates.
     - ``test_input`` bench, 300 mV held at the input
   * - R4
     - With the ADC idle, the 2 pF per side that CB counts on is missing and
       the test frequency is about 1.18 times the loaded cutoff.
     - fails osc_ratio in production
     - Node B carries 2 pF of its own to VSS on each side, which keeps its
       common-mode loop stable with the ADC idle (65 to 77 deg). The filter's new output
       ADC_TRACK is high while the test bias is on, so that the ADC tracks
       through the test, and the ratio with the ADC idle is then 0.931 to
       1.001 (51.6 to 65.9 deg of margin).
     - ``test_idle`` and ``cmfb_idle`` benches at every corner

Cases of the review of the first cut
------------------------------------

The review of the first cut ran a clean clone of .ci/run and single runs of
the thd and test benches at crossings of the specification's ranges and with
a second draw of mismatch samples. The figures in the last column come from
``signoff run signoff/gigquad.toml`` with the drawn OTA's extraction in all
four places, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - ss transistors, low passives, 1.62 V and -40 C: near each peak of
       the 600 mVpp sine the output ran away to 0.7 V, held and snapped
       back. THD -9.9 dB.
     - a block stops working
     - The boost copy returned into both followers formed a positive loop.
       Each sense device's current is now returned from the follower into
       which it flows, so the sense stage is a function of the input
       alone, and the boost reaches the fold through a mirror of ota_core
       (see the note on the runaway of the boost).
     - ``thd`` at ss_cold_low_passives in ``make crossings``
   * - 14
     - At ss_cold the output expanded 6 mV at the peaks and THD was
       -39.3 dB, set by the difference of Gm4's and Gm1's large-signal
       curves.
     - misses thd
     - A weakly inverted LVT pair at 3 uA a side degenerated by 33 kOhm of
       high poly, so that Gm follows the same poly as the boost, and a
       feedforward sense stage (see the note on the choice of the sense
       stage). THD is -66.9 dB at ss_cold and thd_common_mode -63.9 dB.
     - ``thd`` and ``thd_cm`` at every corner
   * - 15
     - Ten samples gave -40.5 dB, a second draw -40.0 dB, with HD2 near
       -41 dB from the weakly inverted sense devices and mirrors.
     - risks thd_mismatch
     - Sense mirrors of LVT units of 2 by 16 um, sense devices of two units,
       both drawn common-centroid with dummies (see the note on the second
       harmonic across mismatch). The ten CI samples give -60.2 to
       -49.1 dB.
     - ``thd_mismatch`` at tt, and 30 samples of the seed 20261 in ``make
       crossings``
   * - 16
     - ff transistors, 1.62 V, 85 C, low passives: start-up 58.8 us with
       230 mVpp, Gm3t Rt about 1.3.
     - misses osc_startup at a crossing
     - The latch flips of test_ctrl were the first cause (see the note on
       the latches of test_ctrl). Gm3t Rt is 1.15 to 1.42 with Rt of
       123 kOhm, below the planned 1.8, and start-up is 16.8 us at ff_hot
       with 1.62 V. The row test_loop_gain stands in signoff/pending.
     - ``osc_startup_low_supply``, and the test bench at every crossing
   * - 17
     - The noise run's operating point at ff_hot came from ngspice's
       transient fallback.
     - risks noise
     - A relative pivot threshold of 1e-1 and 500 iterations for the
       operating point (see the note on the noise operating point).
     - ``noise`` at every corner; signoff notes any transient fallback

Review of the redesigned OTA
----------------------------

The OTA with the degenerated 3 uA pair, the sense stage that returns its own
current and the CMFB with an adaptive leg was read at its netlists and run on
the schematic at the three corners and at the crossings of
crossings/corners.toml, with copies of the benches where a case needed a
probe or a changed device. The table keeps the measured failures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The CMFB adaptive leg switch (a PMOS with its source on CMFB_CONTROL)
       is below threshold at 1.62 V and -40 C, so the leg gives 0.08 of the
       boost instead of 0.5 and the common-mode loop loses its gain at full
       swing. thd is -31.5 dB at sf_cold and thd_cm -30.9 dB there.
     - misses thd at a crossing
     - Remove the switch, since BOOST is already held at VSS in test mode
       (-71.3 dB in a copy). See the note on the adaptive leg switch.
     - ``thd`` and ``thd_cm`` at sf_cold and ss_cold_low_passives
   * - O2
     - The ten sign-off mismatch samples give -38.95 dB (sample 4) and
       -38.98 dB (sample 5) at tt, set by HD2. Thirty samples of the ota
       bench give an even-order error of 4.5e-3 of full scale per OTA, so
       the filter's HD2 spreads with a sigma near -44 dB. Shifting each
       device by its own kit sigma puts 85% of that spread in the sense
       stage: 60% in its PMOS diodes and boost copies (pfet_01v8_lvt, 2 um
       by 4 um), 12% in the NMOS return mirrors and 8% in the sense devices.
       The pair holds 5%.
     - misses thd_mismatch
     - The sense stage needs about six times its area to bring the
       three-sigma HD2 from -34.5 dB to -40 dB. Standard-threshold PMOS
       mirrors halve the mismatch of the largest share for the same area,
       if the supply switch and diode still fit at ss_cold.
     - ``thd_mismatch`` at tt, and 30 samples of the ``ota`` bench
   * - O3
     - The ota bench no longer writes the branch currents, so the
       ota_branch_current row has no value. With probes the least branch is
       1.79 uA at ss_cold and 0.74 uA at sf_cold (1.87 uA with O1 fixed).
     - hides a project row
     - None. The row was dropped, because the devices of the drawn OTA
       cannot be probed in its extraction, and a starved branch shows in
       the Gm flatness row.
     - ``ota`` bench (``gm_flat_pct``)
   * - O4
     - ``make views`` stops in layout/ota.tcl with "adaptive.M15 has no place
       in the rows", because the row plan predates the rebuilt sense stage,
       so the drawn OTA and its DRC, LVS and extracted THD cannot run.
     - blocks the drawn OTA's rows
     - The row plan places the new sense stage, the boost fold mirror and
       the boost sinks.
     - ``make views``, and DRC and LVS in ``signoff run signoff/ota.toml``
   * - O5
     - At ff_hot_low_supply the powerup bench shows test_ctrl leaving NORMAL
       every third clock (NORM low, then TEST_BIAS high), and the output
       common mode reaches 60 mV above VCM. With Gear integration, as the test_ctrl bench
       uses, the logic holds and the outputs settle in 1.9 us.
     - false powerup figure at a crossing
     - A charge tolerance of 0.1 fC in the test and power-up benches (see
       the note on the latches of test_ctrl), kept as the rows
       osc_startup_low_supply and powerup_low_supply.
     - ``powerup`` and ``test`` at ff_hot with 1.62 V
   * - O6
     - The power bench gives 244.4 uW at full swing and 216.9 uW idle at tt,
       against the plan's 200 and 170 uW, which leaves 5.6 uW to the limit.
     - costs power margin
     - None asked. The OTA draws 21.4 uA idle against the 20 uA planned.
       With the adaptive leg removed the drawn filter gives 225.5 uW at
       full swing and 187.4 uW idle.
     - ``power`` at tt

Review of the held clock and the flow
-------------------------------------

The thd and thd_cm benches hold CLK low, where the plan runs the clock in
every bench that holds test_ctrl, and test_ctrl goes through the stock
OpenROAD flow. A reviewer who had no part in either reran the decks of
earlier THD runs with only the clock source changed, ran the flow once, and
timed its routed database with other Liberty files and loads. The held clock
gave the same THD as the running clock to 0.01 dB at ss_cold (-66.88 dB),
ff_hot (-66.71 dB), the worst mismatch sample of the sign-off run
(-49.07 dB), thd_cm at ss_cold (-63.90 dB) and the ff_hot_low_supply
crossing (-62.42 dB, also with a 4 MHz clock), and every flip-flop of
test_ctrl starts from its reset in both cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Hold repair put a delay cell on RST_N after the branch to NORM's
       set input, so at a reset in test mode the flow's netlist lets NORM
       rise 0.06 ns before REV falls at tt, which the logic_overlap row
       (at most 0 ns) would miss. The benches simulate the netlist of
       synth/test_ctrl.tcl, where REV opens 0.71 ns first.
     - breaks a row in the flow's netlist
     - TEST and RST_N lose their hold and removal checks (F2), so the flow adds no delay cell on them. The flow bench times the reset's earliest NORM rise against the latest REV fall with the set and clear arcs on, at four Liberty corners. The margin is 0.005 ns at ff_100C_1v95, which is met but thin, because NORM's set path and REV's clear path are nearly equal (the note on the reset overlap of the flow's netlist).
     - ``flow_reset_break`` row (at least 0 ns), which gives -0.455 to -1.676 ns on the old netlist
   * - F2
     - TEST and RST_N were timed as synchronous inputs with a 50 ns
       budget, although both are asynchronous, which brought the hold
       cells of F1 and put a removal check into the hold figure.
     - wrong condition
     - False paths for hold from TEST and RST_N to the flip-flops, with a bound of a tenth of the period, and the reason in the SDC.
     - ``flow`` bench, ``hold_slack_ns``
   * - F3
     - The slow Liberty of the flow was ss_100C_1v60, but ss_n40C_1v60 is
       slower (setup 196.924 against 197.353 ns), and ff_100C_1v95 gives
       less hold slack than ff_n40C_1v95 (0.105 against 0.107 ns).
     - wrong corner
     - The flow repairs at ss_n40C_1v60 and ff_n40C_1v95, and the bench times all four files, each in its own session, and takes the worst.
     - ``flow_setup_slack`` and ``flow_hold_slack`` rows
   * - F4
     - The SDC put 50 fF on every output against the 150 fF on NORM and
       REV and 100 fF on TEST_BIAS of the test_ctrl bench. With those loads
       the output buffers break their largest slew and capacitance at the
       slow corners, and the violations figure counted neither.
     - a row could read as met
     - One load a output as in the test_ctrl bench, buf_4 on NORM and REV, and the largest slew, capacitance and fanout violations at the four corners counted in ``violations``.
     - ``flow_violations`` row
   * - F5
     - The worst setup path ran from CLK to NORM against an output budget
       of 50 ns that no capturing clock sets, and the flip-flop to
       flip-flop slack was not reported.
     - figure without meaning
     - The outputs get half a period, when the test_ctrl bench samples them, and the flip-flop to flip-flop slack is printed on its own (246.7 ns).
     - ``flow`` bench, ``register_setup_slack_ns``
   * - F6
     - The plan, the datasheet and this review did not say that the THD
       benches hold the clock.
     - documentation
     - The datasheet, the README and the note on THD runs and the logic's
       clock say it, with the equivalence above.
     - this section
   * - F7
     - One commit removed the hand-written plotter while the Makefile still
       called it, so ``make plots`` failed until the next commit moved the
       plots to gnuplot.
     - documentation
     - Mended by the gnuplot plots.
     - ``make plots``

Review of the drawn OTA with its model, logic and flow
------------------------------------------------------

The landed design with the drawn OTA was read at its netlists, layout and
runs: a clean clone of .ci/run (both configurations SIGNOFF OPEN, 37 of 39
items, DRC and LVS passing), the thd deck with only its tone changed, a
second draw of mismatch samples, a supply ramp, an overload, and DC
operating points at three corners. Every binding row was met at every
corner with the extracted OTA. The cases below are what the rows did not
show. The figures in the case column are those of that design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - 600 mVpp with the extracted OTA at tt gives -67.9 dB at 5 kHz,
       -41.0 dB at 20 kHz, -19.2 dB at 50 kHz (ss_cold -22.4, ff_hot
       -17.3) and -13.8 dB at 100 kHz. At 50 kHz the output follows the
       sine to about 225 mV and jumps to 362 mV at each peak. The boost
       path's mirrors hold picofarads of gate at sense currents of
       nanoamps to a microamp, so their poles lie near 10 to 150 kHz.
     - the filter is not linear over its own passband
     - The boost path was redesigned for bandwidth: both sense currents
       sum in one LVT diode with a standing current, every mirror after it
       carries a standing current that replaces part of the fixed tail,
       sink and fold currents, and the nodes' poles lie between 0.9 and
       4.4 MHz on the schematic, the fold diode and the sum diode under
       the 2 MHz aim (the note on the boost lag across the passband). The
       extracted filter gives -75.5, -74.1 and -73.1 dB at 5 kHz,
       -52.5, -50.2 and -54.0 dB at 50 kHz and -37.1, -37.7 and
       -36.7 dB at 100 kHz at tt, ss_cold and ff_hot (``signoff run
       signoff/gigquad.toml``), so the 100 kHz stretch row is missed
       (case 31).
     - rows thd_50k and thd_100k (stretch) at the three corners in
       ``signoff run signoff/gigquad.toml``, the thd deck with its tone
       changed, and the transistor points of ``make curves``
   * - 19
     - The datasheet's THD against frequency came from the model, which
       gives -50.5 dB at 50 kHz where the transistors give -19.2 dB,
       because the model holds DC curves and an even charge and no
       dynamics of the boost.
     - a published curve is 31 dB wrong
     - The model carries the boost's lag as a continuous-time state
       between the squared input and the boost, one or two stages fitted
       from AC at every 50 mV of input offset in the same run as the DC
       sweeps, and the common-mode loop's fall with the output swing. The
       model bench runs the filter at 5 and 50 kHz: on the extracted OTA
       the model lies within 0.74 dB at 5 kHz and 1.93 dB at 50 kHz.
       ``make curves`` runs the transistor filter at 5, 20, 50, 100 and
       200 kHz at the three corners, and the datasheet plots it beside the
       model, each labelled with its run. Above 50 kHz the model still
       understates the THD by a few dB, which the datasheet says.
     - rows model_thd and model_thd_50k of the ``model`` bench, and
       ``make curves``
   * - 20
     - The bench's 1 MOhm from VDD to IBIAS added 1.09 uA at the pin's
       0.7 V, so every filter bench ran 11% over its 10 uA bias.
     - hides a start-up miss
     - The 1 MOhm returns to the pin's own operating point, held by 1 F
       from the operating point on (from a tracking source until the
       supply has settled in the power-up bench), so the pin gets exactly
       10 uA at every corner. At the true bias the extracted filter of
       that design gave a cutoff of 471.2 kHz at tt, 169.5 uW idle and
       206.6 uW at full swing, and -15.6 dB at 50 kHz.
     - every filter bench, and the ``bias_tree`` and logic benches
   * - 21
     - At 10 uA the damping OTA's Gm3t Rt is 1.07 at ss_hot_low_passives,
       where start-up takes about 30 us and passes 50 us once Gm3t Rt
       falls 2.8%. The test tail's sigma is about 3.5%, led by one
       4 um2 PMOS half-leg of the bias tree.
     - misses osc_startup at a crossing across mismatch
     - In test mode ADAPT_OFF switches a second resistor across the
       damping OTA's degeneration, which raises Gm3t Rt at the true bias
       to 1.79, 1.99 and 1.58 at tt, ss_cold and ff_hot on the extracted
       OTA and to 1.41 at ss_hot_low_passives on the schematic, where
       start-up takes 10.7 us. The bias tree's test half-leg is drawn as
       two in series by two in parallel of the same unit as the fixed
       half. The plan's 1.8 is still missed at ff_hot and stays pending.
     - the project row test_loop_gain_minimum (1.3) and the pending row
       test_loop_gain (1.8) on ``ota_test``, and ``ota_test`` and
       ``test`` at the crossings in ``make crossings``
   * - 22
     - With no mismatch the extracted OTA gives an HD2 of -72 dB at tt and
       -69 dB at ff_hot against -134 dB for the schematic, and -40 dB at
       50 kHz: the drawn halves are not alike.
     - costs margin, grows with frequency
     - The OTA is drawn again as two mirror images about a vertical axis,
       each device, dummy, track, trunk and bridge of one half the
       reflection of its twin's (the layout note). The extracted HD2 at
       5 kHz is -143.5, -132.4 and -142.3 dB at tt, ss_cold and ff_hot,
       and -99.1 dB at 50 kHz at tt (``signoff run
       signoff/gigquad.toml``).
     - the project row thd_second_harmonic (thd.h2_db at most -80 dB)
       at the three corners
   * - 23
     - Idle current at tt is 104.1 uA (187.4 uW) against the product's
       described hundred microwatts.
     - 1.9 times the product's power
     - Open until the power is lowered. This design keeps the power no
       higher than before at the true bias.
     - ``power`` at tt
   * - 24
     - The test frequency over the cutoff spreads 0.931 to 1.001 over the
       corners, so one ratio reads the cutoff to about 3.6%.
     - limits a trimmed cutoff
     - Open until the count sets a trim.
     - ``test`` at the corners and in ``make crossings``
   * - 25
     - The routed test_ctrl meets its reset break-before-make by 5 ps at
       ff_100C_1v95, since NORM's set and REV's clear race from RST_N.
     - a race at reset
     - Open until the power is lowered, with one gate delay of margin by
       construction.
     - ``flow_reset_break``
   * - 26
     - Sixty samples of another draw at tt range from -65.0 to -42.6 dB,
       with the mean plus three standard deviations of the dB figures at
       -39.3 dB. The boost fold copies carry about a quarter of the HD2
       variance and the boost sinks a tenth.
     - thin margin on thd_mismatch
     - The sum mirror is one row of like units at L = 8 um on a common
       centroid, and the boost fold copies are at L = 4 um, each with its
       kit sigma beside it in the schematic. Thirty samples of seed 20261
       on the schematic give -68.2 to -45.1 dB, a mean plus three standard
       deviations of -35.6 dB against the aim of -43 dB, which is missed:
       the boost sinks and fold copies carry two thirds of the HD2
       variance and the boost and sum diodes three fifths of the HD3
       variance, and 5.5 times their gate area would slow poles that lie
       near 2 MHz already (the note on the boost lag across the
       passband). It stays on the pending list.
     - ``thd_mismatch`` (10 samples) in the sign-off run, 30 samples of
       seed 20261 in ``make crossings``, and the pending entry
       thd_mismatch_three_sigma

Review of the adaptive bias redesigned for bandwidth
----------------------------------------------------

Two readers who had no part in the adaptive bias read the specification and
its schematics and ran the ota, ota_test, thd, thd_50k, thd_100k, test,
powerup and cmfb benches at the corners and crossings, with scratch decks of
the ota bench for the poles of the boost path, the return loop's gain and the
headroom of each device. The first read the first revision of the redesign,
which returned three quarters of the sum to each follower. The second read
the present revision and checked each of the first reading's cases again.
Cases 27 to 30 are the first reading's, with the second reading's figures on
the present revision, and 31 and 32 are new in the second. The common-mode
margin of case 32 comes from the cmfb bench on the extracted OTA beside the
review; the second reading ran that bench on the schematic only.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The boost does not follow the passives. The first revision gave a Gm
       flatness of 14.4% at ss_cold_low_passives, 12.0% at
       ss_hot_low_passives and 9.2% at ff_cold_high_passives against 1.2%
       at tt, and thd_50k of -47.3 dB at ss_cold_low_passives. The present
       revision gives 13.0%, 8.6% and 3.6% (3.4% at tt), the OTA alone
       -41.1 dB of THD at 5 kHz at ss_cold_low_passives, and the filter
       -49.7 dB at 50 kHz and -39.3 dB at 100 kHz there on the schematic.
     - costs margin at the crossings
     - None in this revision. The boost's slope follows the sense poly
       and the followers' gate voltage, not the pair's degeneration; a
       boost referred to a current that scales as one over the same poly
       would track it. The row ota_gm_flatness stands in signoff/pending.
     - ``ota`` and ``thd`` in ``make crossings``
   * - 28
     - The return loop's gain was 0.25 to 0.31 at +/-300 mV and 0.50 to
       0.72 at 600 mV over tt, ss_cold, ff_hot and ss_cold_low_passives,
       about 250 times the estimate of the note on the runaway of the
       boost, which left out the conducting sense device's own path
       through its follower. The present revision gives 0.153 to 0.187 at
       +/-300 mV and 0.17 to 0.22 at 600 mV, against aims of 0.15 and 0.5.
     - low, no runaway, raises the boost's sensitivity to the passives
       about 1.23 times
     - The whole sum returns to each follower through a copy of half its
       size, and the note gives the gain measured with the loop broken at
       the return sinks' gates. The 0.15 aim is missed and stands in
       signoff/pending.
     - the scratch deck of the note on the runaway of the boost, and
       ``thd`` at ss_cold_low_passives in ``make crossings``
   * - 29
     - The fold diode and the boost node lay under 2 MHz: the fold diode at
       1.35 to 2.02 MHz at ss_cold and 1.19 to 1.69 MHz at
       ss_hot_low_passives, with thd_100k of -39.3 dB at ss_cold. In the
       present revision the fold diode lies at 0.84 to 1.41 MHz on the
       schematic and the boost node at 2.5 to 5.3 MHz. Doubling the fold
       diode's current left the OTA's THD at 100 kHz unchanged at -38.0 dB
       at ss_hot_low_passives, since its lag reaches only the common mode.
     - low
     - None, the fold diode no longer sets the 100 kHz figure (case 31).
     - ``thd_100k`` (stretch)
   * - 30
     - The test oscillation reached 573.8 mVpp with a ratio of 1.084 at
       ff_cold_high_passives. The present revision gives 680.0 mVpp on the
       schematic, 717.1 mVpp with the first drawing of its OTA and
       696 mVpp with the present one at ff_hot_high_passives, and 640.9,
       679 and 657 mVpp at ff_cold_high_passives, against 600 mVpp
       (``make crossings``); the ratio, 1.05, is met.
       The boost tails' standing current stays on in test mode, so the
       damping OTA's saturation current is 1.73 to 1.79 uA against the
       plan's 1 uA.
     - misses osc_amplitude at two crossings
     - Open. The fix is to turn the damping OTA's boost tails off in
       test mode and shorten the test resistor across its degeneration
       to keep Gm3t Rt. Lowering Rt alone breaks the 1.3 of
       test_loop_gain_minimum. The crossing stands in signoff/pending.
     - ``test`` in ``make crossings``
   * - 31
     - The sum mirror at L = 8 um sets the 100 kHz figure. Its node's pole
       lies at 1.59 to 1.99 MHz on the schematic and 1.06 to 1.26 MHz with
       the first drawing, and thd_100k misses -40 dB at 7 of 12 corners and
       crossings on the schematic, the worst -38.2 dB at
       ss_hot_low_passives, and -34.7 to -36.1 dB at the corners with the
       first drawing. A copy of the decks with the sum mirror at L = 4 um
       gave -42.3 and -42.6 dB at ss_cold_low_passives and
       ss_hot_low_passives.
     - misses the stretch row and the 100 kHz aim
     - The OTA's trunks now stand among its rows, which cut the boost
       path's wiring from 312, 309 and 226 fF to 220, 169 and 131 fF on
       the boost, fold diode and sum nodes and gave -37.1, -37.7 and
       -36.7 dB at 100 kHz at the corners. The sum mirror stays at L = 8 um, since it sets most of the third
       harmonic's spread across mismatch (finding 26). thd_100k_stretch
       stands in signoff/pending.
     - ``thd_100k`` (stretch) and ``make curves``
   * - 32
     - With the first drawing of the revised OTA, its Gm pole fell to
       43.5 MHz at tt, 36.2 MHz at ff_hot and 35.1 MHz at
       ss_hot_low_passives against the plan's 50 MHz, and the common-mode
       loop's margin to 43.2 deg at ff_hot against the 45 deg row. Every
       net reached by more than one track on a side had its trunk at the
       edge of the cell, and CMFB_CONTROL alone cost 14 deg.
     - misses cmfb_phase_margin at ff_hot
     - The trunks of the nets that are no port, rail, bridge or capacitor
       stand among the rows where their tracks are shortest (the note on
       the common-mode margin lost to trunks outside the rows). The
       extracted OTA gives a Gm pole of 55.4, 70.1 and 46.8 MHz and a
       margin of 60.7, 68.4 and 52.7 deg at tt, ss_cold and ff_hot.
     - ``cmfb_phase_margin`` and the ``ota`` bench's pole

Both readings found no fault in the headroom of the boost path at full swing
(the boost fold copy core.M25 keeps 43 mV above its saturation voltage at
ss_cold_low_passives and drops out only near 450 mV), in the start-up of the
standing currents (every boost node at its standing value within 9 us of a
100 us supply ramp, and the powerup bench within 2.4 to 3.9 us at every
corner and crossing on the schematic), in the test mode's sense devices
(about 1 pA at 350 mV) or in the common-mode loop on the schematic (at least
61.9 deg at every corner and crossing, 58.3 deg with 300 mV held at the
input at fs_hot).

Cases of later runs
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - Sample 49 of sixty at ss_cold gives -38.95 dB, the second harmonic
       of the boost sinks' mismatch.
     - misses thd across mismatch
     - Boost sinks removed, fixed sinks of 6 uA.
     - ``make mismatch``
