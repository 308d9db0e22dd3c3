gigquad test mode oscillation
.csparam held_input=0
.csparam adc_idle=0
.include benches/test_mode.spice
.end
