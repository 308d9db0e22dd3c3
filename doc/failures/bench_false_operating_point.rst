False operating point with the source following VCM
===================================================

The benches first set the source's common mode with a unity-gain VCVS from the VCM pin. With 300 mV held at the input (`test_input`), ngspice found an operating point with VCM at -0.66 V and the inputs near -0.6 V. There the gates that tie the input OTA to VCM in test mode turn on, because their terminals lie below their grounded gates, and close a loop of unity gain from VCM through the source back to VCM.

The benches now take the source's common mode from 0.6 VDD, the nominal VCM, and the operating point is the expected one.
