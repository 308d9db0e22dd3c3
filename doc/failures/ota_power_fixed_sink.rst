Supply power of the fixed sinks
===============================

The power bench gave 244.4 uW at full swing and 216.9 uW idle at tt (`signoff sim signoff/gigquad.toml power --corner tt --schematic`), against the 250 uW limit and the plan's 200 uW at full swing and 170 uW idle. The OTA drew 20.1 uA idle on the ota bench at tt, most of it in the 6.7 uA sinks and the 7.8 uA fixed folds. The sinks were sized for the peak output current of 5.3 uA at ss_cold_low_passives, so that the output branch keeps about 1.4 uA at full scale, but they carried that current at idle too.

The sinks now carry a fixed part and a boost part. The boost sinks (core M26, M27) are copies of the boost diode, 2.4 times its current, so they add about 1.9 uA at 300 mV at tt and next to nothing at idle. The fold receives the same boost through the boost fold mirror (core M29, M28, M24, M25), which carries the tail boost and the sink boost together, 5 times the boost diode, so the fixed folds shrink with the fixed sinks.

=============================================== ========= ========= =========== =======================
Sinks and folds                                 OTA idle  Power     Power idle  Gm flatness tt, ss_cold
=============================================== ========= ========= =========== =======================
7 uA sink, 7.8 uA fold (before)                 20.1 uA   244.4 uW  216.9 uW    2.75%, 4.84%
4.4 uA sink and boost sink, 5.2 uA fold (kept)  15.0 uA   222.3 uW  184.3 uW    2.61%, 3.37%
4 uA sink and boost sink, 4.8 uA fold           14.3 uA   216.3 uW  178.2 uW    3.67%, 3.17%
=============================================== ========= ========= =========== =======================

The OTA idle current comes from `signoff sim signoff/gigquad.toml ota --corner tt --schematic` and the power from `signoff sim signoff/gigquad.toml power --corner tt --schematic`, both on the schematic. A boost sink of 3.2 times the boost diode instead of 2.4 lowered the Gm at full scale further at every corner in a scratch deck of the ota bench (5.1% against 4.3% at tt), and was not kept.

The lower branch current lowers the transconductance of the PMOS cascode, and the fold node's pole with it, so the Gm pole at ff_hot fell from 62 MHz to 51.6 MHz with the kept sinks. The boost fold copies are held narrow for that reason (see the note on the second harmonic across mismatch). The 4 uA sink met the 181 uW idle aim and gave -65.0 dB of THD at ss_cold_low_passives and -65.9 dB at sf_cold (`signoff sim crossings/gigquad.toml thd --corner C --samples 0 --schematic`), but its Gm pole at ff_hot was 49.8 MHz against the 50 MHz floor, so the 4.4 uA sink was kept and the idle figure misses the 181 uW aim by 3.3 uW. A lower idle power needs a smaller fold node capacitance, for example a narrower pair, which moves the pair's Gm and its fit.

The redesign for bandwidth moved most of the fixed currents into the boost copies, which now carry a standing current (see the note on the boost lag across the passband). In its second revision the fixed sinks (core M15, M16) carried 1.8 uA and the fixed tails (core M3, M4) 1.4 uA, the boost sinks and the boost tails 2.1 uA each at zero input, 13 units of the boost diode's 0.8 uA over its 5, and the fixed folds 1.2 uA beside 4.1 uA in the boost fold copies. The sense stage's standing currents raised the power bench at tt to 186.7 uW idle and 223.7 uW at full swing on the schematic (``signoff sim signoff/gigquad.toml power --corner tt --schematic --samples 0``), against 169.3 and 206.4 uW before the redesign.

The mismatch of the boost sinks then set the second harmonic at ss_cold, and they were removed (see the note on the second harmonic across mismatch at ss_cold). The output branch again carries a fixed sink alone, now 6 uA, and the fixed folds 5.2 uA beside 2.2 uA in the boost fold copies. The power bench at tt gives 215.2 uW idle and 238.6 uW at full swing on the schematic and with the extracted OTA.
