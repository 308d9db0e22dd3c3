gigquad distortion at full scale, 50 kHz
.param tone=50k
.include benches/thd_tone.spice
.end
