Test frequency under 0.9 of the cutoff at ff_hot
================================================

After the OTA redesign, with Rt of 150 kOhm, the test bench gave a frequency
ratio of 0.879 at ff_hot, 0.887 at ss_hot_low_passives and 0.888 at fs_hot
with 1.62 V, against the osc_ratio row's 0.9, with about 530 mVpp of
oscillation (``signoff sim signoff/gigquad.toml test --corner ff_hot`` and
the crossings configuration).

Two causes add up. The cutoff is read at -3 dB, which equals the natural
frequency only at a Q of 0.707. At ff_hot the OTAs' phase lag raised Q to
about 0.745 (0.046 dB of peaking in the normal-mode response), so the cutoff
stood 5% above the natural frequency. The oscillation itself runs about 7%
under the natural frequency at tt, where the response shows no peaking. The
damping OTA limits at about 100 mV of input in test mode, and its harmonic
currents flow into a loop whose Q with Rt alone is near 1.3, which pulls the
frequency down further as the amplitude grows (see the note on the test
amplitude).

The first three attempts below ran on the merged extraction of the OTA
before its junction areas were corrected (see the note on the junction areas
of the merged extraction), so their figures are a few thousandths off those
of the drawn OTA. The fourth ran on the corrected extraction.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Ratio at ff_hot
     - Amplitude
     - Longest start-up
   * - Rt of 113 kOhm (110 um)
     - 0.899
     - 309 mVpp
     - 45.2 us at ss_hot_low_passives
   * - CB's floating pair from 0.65 to 0.53 pF, Rt of 150 kOhm
     - 0.884
     - 533 mVpp
     - 13.2 us at ff_hot
   * - Both, with Rt of 123 kOhm (120 um)
     - 0.914, then 0.898 on the corrected extraction
     - 384 mVpp
     - 23.1 us at fs_hot with 1.62 V
   * - The third, with 0.53 pF of each side's grounded capacitance at
       node B switched off in test mode
     - 0.931
     - 402 mVpp
     - 18.6 us at fs_hot with 1.62 V

The fourth is kept. The smaller floating pair at node B lowers Q so that the
peaking at ff_hot falls to 0.014 dB. The switched capacitance is a MIM
capacitor to VSS on each side through a grounded NMOS switch whose gate is
NORM, so it is part of CB in normal mode and drops out as soon as test mode
opens the normal gates. It raises the oscillation frequency by about 3.5%,
and the ratio is then 0.931 at ff_hot, 0.966 at tt and 1.001 at ss_cold, and
0.934 to 0.995 at the crossings run (fs_hot, ss_hot and ss_hot_low_passives,
``signoff sim crossings/gigquad.toml test --corner NAME``). A switch across
the damping OTA's degeneration resistor in test mode, tried in a copy with Rt
of 90 kOhm, gave a start-up within 11.2 us but raised the ratio at ff_hot
only to 0.914, and it adds a port and a device to the drawn OTA, so it was
not taken.
