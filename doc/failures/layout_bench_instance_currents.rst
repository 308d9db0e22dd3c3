OTA bench on the extracted netlist
==================================

The first ``signoff run signoff/ota.toml`` passed drc, lvs and pex and gave
no value for ota_gm_flatness at tt, ss_cold and ff_hot: ngspice stopped with
"Error: no such vector branch_p" (build/signoff/ota/spec/ota/tt/run.log).
benches/ota.sp saves and reads the currents of xcore.xm11, xm12, xm15, xm16
and the tails by instance name, which the schematic netlist has and the flat
extracted netlist does not (its devices are renumbered X0, X1 and so on).

The bench is being changed to read terminal currents only. Until then the
row fails on the drawn OTA, which still passes DRC and LVS.

The bench now reads terminal currents only. On the redrawn OTA, with the
CMFB resistors at the width of the note on the fixed-width resistor, the row
gave 2.05% at tt, 4.18% at ss_cold and 4.02% at ff_hot
(``signoff run signoff/ota.toml``), against 2.09%, 4.17% and 4.05% on the
schematic.
