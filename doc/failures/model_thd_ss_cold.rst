Model THD at ss_cold after the boost redesign
=============================================

With the redesigned boost path the model bench on the schematic gave a THD
error of 0.04 dB at tt and 0.47 dB at ff_hot, but 5.73 dB at ss_cold, against
the model_thd row's 3 dB (``signoff sim signoff/gigquad.toml model --corner
C --schematic --samples 0``, one run for each corner). At ss_cold the
transistor filter gave -68.52 dB and the model filter -74.26 dB. The third
harmonics differed most, -69.3 dB against -77.1 dB, while the fifth
harmonics were -76.6 and -77.6 dB.

Failing case
------------

The case is a copy of that run's two filter decks at ss_cold, with a 0 V
source in series with each output of each OTA and the OTAs' node voltages
saved, run with the bench's own simulator settings. The fitted equations of
each OTA were evaluated on the transistor filter's node voltages and
compared with the currents that the transistor OTAs gave.

* The differential currents of Gm4 and Gm1, which set the output at 5 kHz,
  summed on node A to within -104.6 dB of Gm1's fundamental current at the
  third harmonic. The model's differential law holds.
* The common mode of node B swung 9.00 mV at the second harmonic in the
  transistor filter and 5.46 mV in the model filter, and its mean under the
  tone fell 7.8 mV below the operating point against 5.6 mV.
* For the transistor filter's node voltages the model's common-mode law
  asked each OTA for 176 to 188 nA of common-mode current at the second
  harmonic, where the transistor OTAs gave 3 to 8 nA.

Gm1 takes node B as its input, so its input common mode follows node B's,
and the change of its current with input common mode (kicm, 0.101 per volt
at ss_cold) turns the larger swing of that common mode into the missing
third harmonic.

Cause
-----

The common-mode loop's conductance falls with the output swing. In the
sweeps' fixture at ss_cold, with the output common mode 10 mV up and down,
it is 47.55 uS at zero swing, 29.2 uS at 300 mV and 22.3 uS at 350 mV of
differential output. The CMFB's sense pairs (cmfb M1 and M5 against M2 and
M6) run at about 0.2 uA a side, and a swing of 150 mV on each output moves
them far from balance, so their gain to the common mode falls at each
peak. The model took gcm from a 20 mV step at zero swing. The common
mode, pulled down at each peak by the common-mode current of both swings,
then fell further in the transistor filter than in the model. Solved for
one node with the pushed current and the loop's fall both in the square of
the swing, a loop that falls 38% at the peak turns the fixed loop's 5.55 mV
at the second harmonic into a mean shift of 7.9 mV and a swing of 8.8 mV, as
in the transistor filter.

The effect is largest at ss_cold because the common-mode currents of the
swings are largest there (qin of -3.83 uA/V2 and qout of -1.99 uA/V2,
against -2.36 and -0.64 uA/V2 at tt), and kicm with them. The CMFB is the
same in the first cut, which fits the transistors giving the same THD at
ss_cold before and after the redesign. The first cut's model reproduced it
through its fourth-order output conductance, a term unrelated to the cause.

Two smaller effects turned up in the same case, and both are in the fix.

* The loop's AC in the fixture holds 47.96 uS at 100 Hz, 46.05 uS at
  -12.8 degrees at 10 kHz and 18.45 uS at 100 kHz at ss_cold. It is a fast
  path and a slow one through the CMFB's integrator, 77% of the conductance
  behind a pole at 33.7 kHz. A transient of the same fixture at tt, with
  the output common mode held 5 mV up and down and a 600 mVpp output swing
  at 5 kHz, gave a loop conductance whose dip at 10 kHz lags the squared
  swing by 12.4 degrees, the phase of the slow path. The swing therefore
  weakens the loop ahead of its slow path, at the sense pairs.
* At tt, a DC map of one OTA with its outputs held up to 300 mV apart
  departed from the fitted curve less the output conductance by up to
  1.35 nA at -300 mV of input and +300 mV of output. The output conductance
  rises with the output swing, as well as with the input. The part of this
  error even in the input adds on node A, and it left the transistor
  filter's node A at tt 87.2 dB below the fundamental current where the
  fitted law with the swing's term leaves it 102.4 dB below.

Fix
---

The model's common-mode loop now has the conductance gcm + gcm2 vo^2 +
gcm4 vo^4 at the output swing vo, fitted from sweeps of the outputs over
+/-350 mV with the output common mode 10 mV up and down, and passes a share
of that loop's current through a state behind one pole, fitted from the AC
of the output common mode. The output conductance carries a term in the
square of the output swing, fitted from input sweeps with the outputs held
20, 300 and 600 mV apart. The model note gives the equations and the fit.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Error at 5 kHz, tt, ss_cold, ff_hot
     - Error at 50 kHz, tt, ss_cold, ff_hot
   * - Loop that weakens with the output swing
     - 4.35, 1.24 dB, not run
     - not run
   * - The same, with the slow path
     - 2.51, 0.05, 1.97 dB
     - 0.98, 0.54, 0.02 dB
   * - The same, with the output conductance against the output swing (kept)
     - 1.35, 0.42, 0.24 dB
     - 1.14, 0.57, 0.20 dB

The first two attempts reran the model filter decks of the runs before the
fix with model cards whose new terms were fitted from scratch copies of the
sweeps' deck. The kept one is ``signoff sim signoff/gigquad.toml model
--corner C --schematic --samples 0`` for each corner. All are of the
schematic. Three other terms were tried and dropped, since they raised the
error, left it as it was or contradicted the transient above: the change of
the curve with output common mode together with the input common mode's
change of the curve's shape (3.19 dB at tt, on the second attempt), the
common-mode currents to the fourth power of each swing (1.35 dB at tt, on
the kept model), and the swing weakening the loop after its slow path
(0.94 dB at tt and 0.10 dB at ss_cold, but with no lag in the dip of the
loop's conductance).

With the fix the model filter's node B at ss_cold swings 9.04 mV at the
second harmonic about a mean 7.9 mV below the operating point, and its third
harmonic is -69.6 dB against the transistors' -69.3 dB. At tt the model's
third harmonic stays 1.6 dB below the transistors' (-78.9 against
-77.3 dB). The row model_thd is met at every corner on the schematic. With
the curve's fit then reweighted towards its smallest largest residual (the
model note), the same command gives an error of 1.28, 0.40 and 0.23 dB at
5 kHz and 1.11, 0.55 and 0.17 dB at 50 kHz at tt, ss_cold and ff_hot.

On the revised adaptive bias and the OTA drawn again for it, ``signoff sim
signoff/gigquad.toml model --corner tt,ss_cold,ff_hot -j 3 --out
build/runs/model_extracted``, with the extracted OTA, gives an error of
0.72, 0.78 and 0.30 dB at 5 kHz and 0.76, 0.85 and 2.00 dB at 50 kHz with
the same model. The transistor filter at ss_cold and 5 kHz now gives
-73.99 dB, with a third harmonic of -78.6 dB against the model's -80.1 dB,
and the loop there falls 38.2% at 300 mV of output swing, as before.
