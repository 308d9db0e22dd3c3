gigquad common-mode loops with the ADC idle
.csparam adc_idle=1
.include benches/cmfb_loop.spice
.end
