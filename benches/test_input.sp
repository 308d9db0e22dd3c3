gigquad test mode oscillation with a held input of 300 mV
.csparam held_input=0.3
.csparam adc_idle=0
.include benches/test_mode.spice
.end
