Step in the extracted OTA's sweep at ss_cold
============================================

With the boost fold mirror and the boost sinks drawn, ``taskset -c 6-7
signoff run signoff/ota.toml`` gave an ota_gm_flatness of 224.83% at ss_cold
on the extracted OTA, against 2.717% at tt and 5.126% at ff_hot. The run log
says that the operating point converged only by ngspice's transient
fallback: gmin stepping and source stepping both failed. In the DC sweep
(build/signoff/ota/spec/ota/ss_cold/ota_dc.txt) the differential output
current steps away from the curve at -15 mV and -12.5 mV of input and back,
so the slopes there are 80.6 and -51.3 uS against 14.67 uS on either side.
Without those two points the sweep is within 3.4% of Gm at zero input. The
same bench on the schematic converged by gmin stepping and gave 3.398%
(``signoff sim signoff/ota.toml ota --corner ss_cold --schematic``), and a
second run on the extraction gave the same 224.83%.

The cause is not found. The extracted netlist has no net that reaches only
capacitors, so no node floats at DC. The layout before the boost fold
mirror gave 4.85% at ss_cold with no such step, which points at the new
loop through the boost fold mirror, whose solution the extracted devices
(merged units, drawn junction areas) make harder to find at -40 C.

Nothing has been changed yet. The bench and the operating point are not in
the layout's files: a bench that steps the sweep from the operating point at
zero input, or a node set on the boost nodes, would show whether the step is
the solver's or a second state of the circuit.
