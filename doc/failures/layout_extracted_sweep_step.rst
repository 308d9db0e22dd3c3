Step in the extracted OTA's sweep at ss_cold
============================================

With the boost fold mirror and the boost sinks drawn, ``signoff run
signoff/ota.toml`` gave an ota_gm_flatness of 224.83% at ss_cold on the
extracted OTA, against 2.717% at tt and 5.126% at ff_hot. In the DC sweep the
differential output current stepped away from the curve at -15 mV and
-12.5 mV of input and back, so the slopes there were 80.6 and -51.3 uS
against 14.67 uS on either side. The operating point of the AC analyses
that follow the sweep converged only by ngspice's transient fallback. The
same bench on the schematic gave 3.398%.

The cause was the bench. The outputs were held at VCM through 1 mOhm, whose
1000 S leaves a current residual of about 1e-13 A at the output nodes from
rounding alone, above the bench's abstol of 1e-15 A. Newton's iteration then
never met its current test, and at -40 C with the extracted OTA ngspice fell
back to gmin stepping at each of the 281 points of the sweep (282 gmin steps
in the run log against 13 at tt). Each point was then solved afresh, and two
of them landed on a nearby wrong solution. A copy of the run without the
kit's compatibility mode (hsa) gave 3.49% with the same netlist, so the
fault only showed under the settings that signoff uses, and a run outside
signoff must read the kit's spinit to repeat it.

The outputs are now held through 1 Ohm and abstol is 1e-14 A, which is still
four hundred times finer than the current step of one sweep point. In a copy
of the ss_cold run with these two changes the sweep needed no transient
fallback and gave 3.401%. Raising the DC iteration limit (itl2 = 1000) alone
did not help under the kit's compatibility mode. ``signoff run
signoff/ota.toml`` then gave 2.717% at tt, 3.401% at ss_cold and 5.126% at
ff_hot, with no transient fallback in any run.
