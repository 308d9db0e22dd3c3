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
     - ``ota`` bench (``branch_min_ua``, ``tail_min_ua``), ``thd`` and
       ``power`` rows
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
       ff_hot, below the planned 1.8, because Rt of 150 kOhm keeps the
       amplitude under 0.45 Vpp; start-up still takes at most 22.3 us.
     - ``test`` bench (``amplitude_mvpp``, ``startup_us``) at every corner
   * - 4
     - With its sense stage on, the damping OTA's current grows faster than
       Rt's, and the loop relaxes at 0.43 to 0.60 of f0.
     - blocks osc_ratio
     - TEST_BIAS also switches off the damping OTA's sense stage and its
       CMFB adaptive leg.
     - ``test`` bench; the planted fault that leaves the sense stage on is
       not built yet
   * - 5
     - A kick of two clock cycles cancels itself, and start-up took 28 us at
       1 MHz.
     - costs osc_startup margin
     - The kick current steps on one cycle after the reversal and stays
       until exit.
     - ``test`` bench at 1 MHz; the runs at 0.5 and 4 MHz are not built yet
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
     - ``ota`` bench (``gm_flat_pct``); the model bench and the fault are
       not built yet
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
     - model bench, not built yet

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
       extracted OTA in all four places once the OTA is drawn.
     - not built yet (listed as pending)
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
       common-mode loop stable with the ADC idle (65 to 77 deg). The ratio
       with the ADC idle is still 1.10 to 1.11, so the case stays open and
       the datasheet asks for the ADC in track mode during test.
     - ``test_idle`` and ``cmfb_idle`` benches at every corner; the ratio
       is listed as pending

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
     - Write the cascode currents again from the schematic run.
     - ``ota`` bench
   * - O4
     - ``make views`` stops in layout/ota.tcl with "adaptive.M15 has no place
       in the rows", because the row plan predates the rebuilt sense stage,
       so the drawn OTA and its DRC, LVS and extracted THD cannot run.
     - blocks the drawn OTA's rows
     - Place the new sense stage in the row plan.
     - ``make views``
   * - O5
     - At ff_hot_low_supply the powerup bench shows test_ctrl leaving NORMAL
       every third clock (NORM low, then TEST_BIAS high), and the output
       common mode reaches 60 mV above VCM. With Gear integration, as the test_ctrl bench
       uses, the logic holds and the outputs settle in 1.9 us.
     - false powerup figure at a crossing
     - Gear integration in every bench that holds test_ctrl in kit cells.
     - ``powerup`` at ff_hot_low_supply
   * - O6
     - The power bench gives 244.4 uW at full swing and 216.9 uW idle at tt,
       against the plan's 200 and 170 uW, which leaves 5.6 uW to the limit.
     - costs power margin
     - None asked. The OTA draws 21.4 uA idle against the 20 uA planned.
     - ``power`` at tt
