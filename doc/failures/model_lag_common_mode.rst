Model THD at 50 kHz
===================

With the boost's lag fitted from the transadmittance at input offsets, the
``model`` bench still gives the model filter a THD at 600 mVpp and 50 kHz
9 to 12 dB below that of the extracted filter, against the row
model_thd_50k's 3 dB, while the 5 kHz error stays under 1 dB. Three
structures of the lag were tried at tt, each fitted from the same AC runs of
the bench's sweep deck.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model THD, 5 kHz
     - Model THD, 50 kHz
     - Error at 50 kHz
   * - One stage, the fit held to one stage
     - -67.10 dB
     - -28.94 dB
     - 13.37 dB
   * - Two stages, the fit's choice
     - -67.62 dB
     - -26.57 dB
     - 11.00 dB
   * - Two stages, with the common-mode current of a third stage and a slow
       path of the common-mode loop
     - -67.39 dB
     - -24.84 dB
     - 9.27 dB

The extracted filter gave -66.90 dB at 5 kHz and -15.57 dB at 50 kHz. The
second attempt is ``signoff sim signoff/gigquad.toml model --corner tt``.
The first reran that run's model filter decks with the fit of the same AC
tables held to one stage, and the third reran them with the model of the
second carrying a third stage of the same pole behind the second, a
common-mode current of 10 uA per unit of the difference of the two states,
and 39 of the loop's 49 uS behind a pole at 25 kHz, values read by hand from
AC runs of the same fixture. All are of the extracted OTA.

Cause
-----

The lag of one extracted OTA is well fitted in small signal: two stages
explain 99.4% of the spread of its transadmittance at tt from 1 kHz to
10 MHz over +/-350 mV of offset, against 96.7% for one stage, whose pole
moved 20% with the band of frequencies fitted. At 600 mVpp and 50 kHz the
boost swings far from its DC value, and the filter's distortion comes from
the common mode. A copy of the sweep deck with Gm1 alone driven by the sine,
its outputs held, gave a differential current THD of -22.49 dB against
-25.56 dB for the two-stage model, and a common-mode output current swinging
from +0.81 to -1.67 uA against the model's static 0.03 uA. The fold copies
follow the boost through one more mirror than the tails and sinks, so at
each rise of the squared input the folds fall short of the sinks, and at
each fall they exceed them. In the extracted filter node B's common mode
then fell from 1088 mV to 833 mV at each output peak and overshot to
1256 mV, where the model filter's stayed within 1070 to 1074 mV. The
common-mode loop holds 49 uS at DC but 17.5 uS at 100 kHz in the same
fixture, and its adaptive leg follows the same lagging tail current. The
output then jumps to 402 mV at each peak, and the third to ninth harmonics
lie within 8 dB of each other.

The third attempt gave the model the fold's common-mode current, which
followed the extracted OTA's within 0.47 uA, and the loop's slow path. Its
node B then fell only to 993 mV, and its differential current does not
depend on the output common mode, which the DC fit holds at its operating
point. A model that reaches 3 dB on the present design needs the output
common mode's effect on the differential current over some hundreds of mV,
and the common-mode loop's own lag and limits, which a fit at the operating
point cannot give.

Fix
---

None on the first cut. The model kept the second attempt's structure, one
or two stages chosen by the fit, whose small-signal response the bench
checks against the fit.

The redesigned boost path puts the poles of its nodes between 1.3 and
8.5 MHz (see the note on the boost lag across the passband), and the lag
fitted from the same AC now lies near 4 MHz. On its schematic the same fit
refits itself, and the model, with the common-mode loop that weakens with
the output swing and acts partly behind a pole (see the note on the model
THD at ss_cold after the boost redesign), meets the row at every corner.

.. list-table::
   :header-rows: 1

   * - Figure at 50 kHz, schematic
     - tt
     - ss_cold
     - ff_hot
   * - Filter THD, transistors
     - -53.48 dB
     - -49.10 dB
     - -57.19 dB
   * - Filter THD, model before the loop's change
     - -56.52 dB
     - -52.35 dB
     - -57.83 dB
   * - Filter THD, model
     - -54.59 dB
     - -49.65 dB
     - -57.36 dB
   * - Error (limit 3 dB)
     - 1.11 dB
     - 0.55 dB
     - 0.17 dB

Each column is one run of ``signoff sim signoff/gigquad.toml model --corner
C --schematic --samples 0``, before and after the change of the model's
common-mode loop and of the curve's fit.

The row holds on the drawn OTA too. On the revised adaptive bias and the
OTA drawn again for it, ``signoff sim signoff/gigquad.toml model --corner
tt,ss_cold,ff_hot -j 3 --out build/runs/model_extracted`` gave, with the
extracted OTA in all four places and the model fitted to it:

.. list-table::
   :header-rows: 1

   * - Figure at 50 kHz, extracted OTA
     - tt
     - ss_cold
     - ff_hot
   * - Filter THD, transistors
     - -51.65 dB
     - -49.56 dB
     - -52.99 dB
   * - Filter THD, model
     - -50.88 dB
     - -48.71 dB
     - -50.99 dB
   * - Error (limit 3 dB)
     - 0.76 dB
     - 0.85 dB
     - 2.00 dB

The extracted OTA's lag lies at 1.2 to 1.9 MHz at +300 mV, against 2.4 to
3.3 MHz on the revised schematic and about 4 MHz on the previous
revision's. The model now overstates the third harmonic at 50 kHz, by
2.6 dB at ff_hot (-51.3 against -53.9 dB), which leaves 1.0 dB of the row's
margin there. The revised schematic already gives an error of 1.88 dB at
ff_hot (``signoff sim signoff/gigquad.toml model --schematic --corner
tt,ss_cold,ff_hot -j 3 --out build/runs/model_schematic``), so the margin
went with the revised bias rather than with the extraction.
