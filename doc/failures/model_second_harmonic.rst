Second harmonic that the model cannot hold
==========================================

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

The model's Gm comes from DC sweeps as the specification asks, so it holds no
term of this kind, and model_thd stays open at tt and ff_hot with these
figures. Holding it would need a lag in each half of the model's sense
stage, fitted from a transient of each OTA in place.
