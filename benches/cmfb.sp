gigquad common-mode loops
.csparam adc_idle=0
.include benches/cmfb_loop.spice
.end
