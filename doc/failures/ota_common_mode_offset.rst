Sink mirror offset moved the output common mode
===============================================

With the outputs held at VCM, the fold delivered 0.14 uA (tt) to 0.36 uA (ff_hot) more than the sinks and tails took. The sinks run with 0.25 V across them while the IBN diode has 0.6 V, so the 28-finger sink gave 5.3 uA instead of 5.6 uA. With two OTAs on a node the CMFB left the output common mode 15 mV high at tt and 40 mV high at ff_hot.

One finger was added to each sink. The common mode of a node with two OTAs is now 6 mV low at tt, 24 mV low at ss_cold and 19 mV high at ff_hot.
