gigquad distortion at full scale, 100 kHz
.param tone=100k
.include benches/thd_tone.spice
.end
