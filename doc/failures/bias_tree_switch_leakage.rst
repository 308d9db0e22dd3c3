Bias tree leakage of the test-bias switches
===========================================

The switches that connect or park the gates of the switched halves of IBN3 and IBP3 were first minimum LVT devices. At ff_hot the off pmos that parks the IBN3 half leg at VDD leaked into the pmos gate line, which carries only 1 uA. Judged from the drop of the outputs the leakage was about 0.2 uA. Every sourced output fell from 1.13 uA to 0.89 uA, and with TEST_BIAS high to 0.13 uA.

These switches pass only a bias voltage and no signal, so they are now standard-threshold devices of 0.5 um length. Their leakage no longer moves any output (0.0002% between the two modes at ff_hot).
