Test frequency under 0.9 of the cutoff at ff_hot
================================================

After the OTA redesign, with Rt of 150 kOhm, the test bench gave a frequency
ratio of 0.879 at ff_hot, 0.887 at ss_hot_low_passives and 0.888 at fs_hot
with 1.62 V, against the osc_ratio row's 0.9 (``signoff sim
signoff/gigquad.toml test --corner ff_hot`` and the crossings configuration,
extracted OTA). The oscillation reached about 530 mVpp.

Two causes add up. The cutoff is read at -3 dB, which equals the natural
frequency only at a Q of 0.707. At ff_hot the OTAs' phase lag (an equivalent
pole of 22 MHz in the extracted OTA) raises Q to about 0.745, shown by
0.046 dB of peaking in the normal-mode response, so the cutoff stands 5%
above the natural frequency. The oscillation itself runs 5 to 6% under the
natural frequency at 300 to 530 mVpp, and further under as the amplitude
grows, as the note on the test amplitude describes.

Three attempts were made, each a test bench run at ff_hot on the extracted
OTA.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Ratio at ff_hot
     - Amplitude
     - Start-up, worst run
   * - Rt of 113 kOhm (110 um)
     - 0.899
     - 309 mVpp
     - 45.2 us at ss_hot_low_passives
   * - CB's floating pair from 0.65 to 0.53 pF, Rt of 150 kOhm
     - 0.884
     - 533 mVpp
     - 13.2 us at ff_hot
   * - Both, with Rt of 123 kOhm (120 um)
     - 0.914
     - 384 mVpp
     - 23.1 us at fs_hot with 1.62 V

The third is kept. The smaller CB lowers Q by about 1.5% and raises the
natural frequency by as much, so the cutoff at tt stays at 479 kHz and the
peaking at ff_hot falls to 0.008 dB. Over the crossings the ratio is then
0.914 to 0.999 and start-up at most 23.1 us (test bench at each crossing of
the crossings configuration). A switch across the damping OTA's
degeneration resistor in test mode, tried in a copy with Rt of 90 kOhm, gave
0.914 at ff_hot with start-up within 11.2 us, but it adds a port and a
device to the drawn OTA, and was not taken.
