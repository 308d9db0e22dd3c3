THD runs spent their time on the logic's clock
==============================================

The thd bench took about 11 minutes a run in the sign-off run, and with ten
mismatch samples, three corners and the three runs of thd_cm it set most of
the length of CI. The 1 MHz clock ran test_ctrl's kit cells throughout, and
each of its 800 edges forced steps of a few tenths of a nanosecond, although
the logic holds its outputs in normal mode and does not switch them.

The thd and thd_cm benches now hold CLK low after the reset pulse. The deck
of the tt run of the last sign-off run, run again by ngspice with only the
clock source changed, took 84 s instead of 662 s and gave the same THD
(-67.88 dB) with every harmonic within 0.01 dB. A held clock also removes
the latch-flip hazard of the logic at large time steps from these benches.
The function and power benches keep the running clock, because the first is
the whole circuit in operation and the second counts the logic's power.

The decks of earlier runs with the running clock, run again by ngspice with
only the clock source changed, gave these THD figures with the extracted
OTA. Every harmonic from the second to the ninth agreed within 0.01 dB.

.. list-table::
   :header-rows: 1

   * - Run
     - Running clock
     - Held clock
   * - thd at tt
     - -67.88 dB
     - -67.88 dB
   * - thd at ss_cold
     - -66.87 dB
     - -66.88 dB
   * - thd at ff_hot
     - -66.71 dB
     - -66.71 dB
   * - thd, worst mismatch sample of the sign-off run
     - -49.07 dB
     - -49.07 dB
   * - thd_cm at ss_cold
     - -63.90 dB
     - -63.90 dB
   * - thd at the ff_hot_low_supply crossing
     - -62.42 dB (also at 4 MHz)
     - -62.42 dB
