Second harmonic of the drawn OTA in the model
=============================================

With the fit of the note on the terms that the loop does not cancel, the
``model`` bench gave a THD error of 3.70 dB at tt and 4.19 dB at ff_hot
against the limit of 3 dB, and 2.28 dB at ss_cold. The model filter's third
harmonic was -72.10 dB at tt against -72.70 dB for the extracted OTAs, but
its second harmonic was under -130 dB at every corner, where the extracted
filter had -72.15 dB at tt, -75.50 dB at ss_cold and -69.24 dB at ff_hot,
and a mean output of -20 uV at tt under the tone.

The second harmonic is dynamic and comes from the layout. A DC sweep of the
extracted filter over +/-300 mV at tt has an even part below 0.1 uV. One
extracted OTA in the sweep's fixture, driven at 600 mVpp with its outputs
held, gave a second harmonic of its output current of -85.0, -78.2, -71.0 and
-63.3 dB at 2.5, 5, 10 and 20 kHz, rising about 7 dB an octave, against
-214 dB for the schematic OTA at 5 kHz. The cause is therefore the
extraction's parasitics, which differ between the two halves of the OTA, and
the rise with frequency points to the slow sense stage, whose halves then
follow positive and negative inputs with different lags. In the filter the OTAs' even parts
add on each node while their odd parts cancel, because Gm1 and Gm3 take their
inputs reversed.

Fix
---

The model's differential output current now carries the time derivative of
an even charge ke vc^2, which gives a second harmonic that rises 6 dB an
octave and no current at DC. The ``model`` bench fits ke from an AC analysis
of each OTA in the sweep's fixture at input offsets of -200, 0 and +200 mV,
as the part of the imaginary transadmittance at 10 kHz that is odd in the
offset, 2 omega ke v. The DC fit is unchanged. With the AC analyses the
sweeps took 107 s at tt, against 122 s before them.

In a scratch copy of the sweep deck at tt, ke read at 10 kHz from offsets of
+/-100, +/-200 and +/-300 mV was -352, -307 and -253 fF/V, and at +/-200 mV
it was the same to 1% from 1 to 10 kHz. A least-squares charge k2 v^2 + k4
v^4 over the three pairs of offsets gives the same second harmonic for a
300 mV peak as the single term at +/-200 mV to 1%, so the model keeps the
single term. Read at higher frequencies, ke falls above 20 kHz, changes sign
near 70 kHz and is -5.3 fF/V at 1 MHz (the bench prints it for each OTA), so
the charge rolls off well below the cutoff while the model holds it at every
frequency. The model's second harmonic of tones above some tens of
kHz is therefore too large.

Results
-------

The single-OTA figures are from one extracted Gm1 in the sweep's fixture at
600 mVpp with its outputs held, against the model fitted at the same corner
in the same fixture. The filter figures are from ``signoff sim
signoff/gigquad.toml model --corner CORNER``, one run for each corner, at
600 mVpp and 5 kHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ke of Gm1 (gm1_ke_ff_per_v)
     - -306.6 fF/V
     - -209.1 fF/V
     - -428.8 fF/V
   * - HD2 of one OTA at 5 kHz, extracted OTA (model)
     - -78.22 (-80.59) dB
     - -81.59 (-83.80) dB
     - -75.31 (-77.81) dB
   * - HD2 of one OTA at 10 kHz, extracted OTA (model)
     - -70.96 (-74.57) dB
     - -74.59 (-77.78) dB
     - -67.91 (-71.79) dB
   * - Filter HD2, extracted OTA (model)
     - -72.15 (-74.61) dB
     - -75.50 (-77.90) dB
     - -69.24 (-71.74) dB
   * - Filter HD3, extracted OTA (model)
     - -72.70 (-72.09) dB
     - -68.94 (-70.52) dB
     - -77.03 (-71.41) dB
   * - Filter THD, extracted OTA (model)
     - -67.88 (-69.82) dB
     - -66.88 (-68.61) dB
     - -66.71 (-68.29) dB
   * - THD error (limit 3 dB)
     - 1.94 dB
     - 1.73 dB
     - 1.58 dB

The row model_thd is met at every corner. The model's second harmonic stays
2.2 to 2.5 dB below the transistors' at 5 kHz, both in one OTA and in the
filter, and 3.2 to 3.9 dB below at 10 kHz in one OTA, since the transistor
OTA's second harmonic rises about 7 dB an octave against the model's 6. The
small-signal charge does not hold that excess, which grows with frequency.

The OTA drawn again for the revised adaptive bias has halves that mirror
each other. ``signoff sim signoff/gigquad.toml model --corner
tt,ss_cold,ff_hot -j 3 --out build/runs/model_extracted`` fits ke of Gm1 at
-1.07, -1.01 and -1.18 fF/V on its extraction, and the extracted filter's
second harmonic at 600 mVpp and 5 kHz lies at -120.0, -118.8 and -120.9 dB
at tt, ss_cold and ff_hot, against -128.6, -139.8 and -124.6 dB for the
model. The charge stays in the model for a drawn OTA whose halves differ:
the planted fault sense_device_width gives ke of 164.8, 47.8 and
317.9 fF/V (see the model note).
