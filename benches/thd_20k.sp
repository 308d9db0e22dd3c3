gigquad distortion at full scale, 20 kHz
.param tone=20k
.include benches/thd_tone.spice
.end
