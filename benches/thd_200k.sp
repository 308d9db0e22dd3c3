gigquad distortion at full scale, 200 kHz
.param tone=200k
.include benches/thd_tone.spice
.end
