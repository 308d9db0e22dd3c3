Common-mode loop of node B with the ADC idle
============================================

Node B first had no grounded capacitance of its own and relied on the ADC's 2 pF per side. With the ADC idle (the `cmfb_idle` bench, ADC load of 1 fF), the common-mode loop of node B crossed over several times higher and its phase margin fell to 25 deg at tt.

Node B now carries 2 pF of kit MIM to VSS on each side, like node A, and its floating pair was reduced by the same 1 pF of differential capacitance. The margin with the ADC idle is 73 deg at tt. The ADC still adds 1 pF of differential capacitance when it tracks, so the test-mode frequency with the ADC idle stays about 15% high (the second reading's case R4).
