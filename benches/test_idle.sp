gigquad test mode oscillation with the ADC idle
.csparam held_input=0
.csparam adc_idle=1
.include benches/test_mode.spice
.end
