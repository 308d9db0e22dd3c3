Model filter without the terms that the loop does not cancel
============================================================

The first fit gave each OTA its 9th-order curve, a constant output
conductance and a common-mode loop to VCM. In the ``model`` bench at tt the
model filter gave a THD of -80.97 dB against -67.88 dB for the extracted
OTAs, an error of 13.09 dB. A DC sweep of the two filters over +/-300 mV
showed that the transistors' error was static: the filter's gain fell by
0.092% from 50 mV to 300 mV of input, against a rise of 0.012% in the
model.

The loop cancels whatever the OTAs on one node share, such as the curvature
of their Gm, so the filter's third harmonic comes from what they do not
share. Two effects remained. Each OTA's output conductance rises with its
input swing, by about 45% at 300 mV, since the sense stage's boost raises the
tail and fold currents. The two OTAs on node B see the same output voltage
with inputs of opposite sign, so the rise adds up to a cubic load on the node
and does not cancel. Second, both output nodes' common mode falls by about
3 mV at full swing, because the OTAs push a common-mode current that grows
with the square of their input and output swings. Gm1's input then follows
node B's common mode down while Gm4's stays at the source's, and the
extracted OTA's current changes by 0.008% per mV of input common mode.

The model now holds the output conductance as an even polynomial of the
input, the change of the whole curve with the input common mode, the
common-mode loop's conductance and offset, and the common-mode current of
each swing, all fitted from DC sweeps. The model filter's static third
harmonic then follows the transistors', and the THD error at tt fell to
3.70 dB, where the second harmonic of the extraction remained (see the note
on the second harmonic of the drawn OTA in the model).
