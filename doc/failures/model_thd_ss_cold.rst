Model THD at ss_cold after the boost redesign
=============================================

With the redesigned boost path the model bench on the schematic gives a THD
error of 0.79 dB at tt and 0.07 dB at ff_hot, but 5.81 dB at ss_cold, against
the model_thd row's 3 dB (``signoff sim signoff/gigquad.toml model --corner
tt,ss_cold,ff_hot --schematic --samples 0``). The transistor filter gives
-68.9 dB at ss_cold and the model filter -74.7 dB. The fit residual stays at
0.024% at every corner.

The transistor figure at ss_cold is that of the first cut (-69.0 dB, whose
model gave -68.3 dB with the same command), although the two OTAs differ in
every device of the boost path, while the model now predicts 6 dB less. The
fitted curves of Gm1 and Gm4 differ as little as before (0.06% in Gm), and
of the fitted terms around the curve only the fourth-order output
conductance moved much, from 2.4e-6 to 0.7e-6 S/V4. The part of the
ss_cold THD that the first cut's model reproduced through that term is
therefore not a property of the boost path, and the model no longer carries
it. The cause has not been found, and the row is missed on the schematic.
