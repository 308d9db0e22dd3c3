Test resistor a fifth of its value
==================================

Rt was first drawn as 90 squares of res_high_po at 0.35 um, on the assumption of about 2 kOhm per square. That sheet resistance belongs to res_xhigh_po, and res_high_po gives about 320 Ohm per square, so Rt came out at 32 kOhm. With a test-mode Gm3t of about 9 uS, Gm3t Rt was near 0.3 and the biquad settled to a static offset after the kick, with OSC_OUT stuck high.

Rt is now sized from a simulated resistor (0.35 um by 146 um), and its value was checked in an operating point before the test bench was run again.
