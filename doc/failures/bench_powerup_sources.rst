Bench sources ahead of the supply at power-up
=============================================

In the first power-up runs the bench's 10 uA bias current and the input common mode were fixed while VDD ramped from zero. The bias current and the inputs then lifted VCM to 0.93 V while VDD was at 0.2 V, through the junctions of the input and tie gates, and the run showed nothing of a real power-up.

The bias current and the source's common mode now follow the supply during the ramp, as a source powered from the same rail would, and VCM follows 0.6 VDD.
