Second harmonic across mismatch
===============================

Thirty mismatch samples of the thd bench at tt with the seed 2027 gave -60.6 to -41.4 dB (`signoff sim signoff/gigquad.toml thd --corner tt --samples 30 --seed 2027`, schematic), against an aim of -43 dB for the worst sample. Four samples lie above -43 dB (-42.9, -41.8, -41.6 and -41.4 dB), and in each of them HD2 sets the figure while HD3 stays below -51 dB. The nominal run gives -70.6 dB.

HD2 comes from a difference between the two sides of an OTA. The sense devices (1.4 um by 4 um), their PMOS diodes and copies (2 um by 4 um, one finger each) and the NMOS return mirrors (2 um by 2 um) are the smallest matched devices of the OTA, and each side's boost and return pass through its own set. No run has yet separated their shares from that of the pair's offset on the curved Gm. The next step is to draw the sense devices and their mirrors four times larger in area at the same W/L, and to repeat the corner and crossing runs, since the onset of the boost moves with the sense device's length.
