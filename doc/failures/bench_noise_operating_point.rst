Noise operating point from the transient fallback
=================================================

The design review's case 17 found that the noise run at ff_hot took its
operating point from ngspice's transient fallback, where a node may be left
unsettled. The noise deck then set a relative pivot threshold of 1e-2 and
500 operating point iterations, and every corner converged by gmin stepping.
With the drawn OTA in all four places, the run at tt (85 C) failed every
stepping again and fell back to the transient (``signoff run
signoff/gigquad.toml``, noise at tt_temp_85).

In copies of that run, 2000 iterations and 100 gmin and source steps still
fell back, while a pivot threshold of 1e-1 or a 1 TOhm shunt on every node
converged by gmin stepping. The deck now sets the pivot threshold to 1e-1,
which changes no element of the circuit. The copies gave 161.2 uVrms at tt,
135.8 uVrms at ff_hot and 190.9 uVrms at ss_cold, each from a true operating
point, against 161.9 uVrms at tt from the transient fallback.

After the kit's logic cells were simulated from their extracted layout and
the OTA's extraction was sorted, the crossing runs at ff_hot_high_passives and
ff_cold_high_passives failed every stepping with 500 iterations and fell back
to the transient (``make crossings``), which gave 190.3 uVrms at both. In
copies of the ff_cold_high_passives run, 2000 iterations converged by dynamic
gmin stepping, while 100 gmin and source steps or a pivot threshold of 1e-2
still fell back. The deck now allows 2000 iterations. Both crossings then
converge by gmin stepping and give 189.6 uVrms, and the noise run at ff_hot
gives 135.8 uVrms as before (``signoff sim signoff/gigquad.toml noise
--corner ff_hot``).
