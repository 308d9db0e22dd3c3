CMFB integrators of two OTAs on one node wound up under mismatch
================================================================

With the pure integral path, THD at tt over the ten mismatch samples of the sign-off run fell as low as -30.6 dB, with four samples above -40 dB (`signoff sim signoff/gigquad.toml thd --corner tt --samples 10`), against -40.5 dB for the proportional CMFB. A probe of the worst sample showed the integrator nodes of the two OTAs on node A at 0.60 and 1.63 V and those on node B at 0.72 and 1.30 V and still drifting, against about 0.97 V without mismatch.

Each node is driven by two OTAs, each with its own CMFB. Their sense offsets differ by a few mV, and two integrators that hold one node to two slightly different levels wind up against each other, so one trim current went to zero and the other to its largest value, and the fold currents of the two OTAs moved apart by several microamperes.

A PMOS diode of half the trim device, with twice its source resistor and a standing 0.2 uA, now loads the integrator node, which makes the integral path a lag whose DC gain is about four times the proportional gain. That bounds the difference between the two OTAs to about 20 nA of diode current for a few mV of offset, and a second unit of the fixed source takes 0.2 uA off the proportional current so that the trim current stays mid-range. The outputs then settle 1.5 mV below VCM at tt, 7.7 mV above at ff_hot and 9.7 mV below at ss_cold, and the phase margin is unchanged. The ten samples now give -47.5 to -39.7 dB, one of them 0.3 dB above the row's -40 dB, with HD2 at -41.6 dB, the side-to-side mismatch of the OTA that the design review's case 15 describes. The integral path also raises the CMFB's gain at twice the signal frequency by about 2.5 times, which may carry more of that mismatch into HD2; this was not separated from the change of the random draws that the added devices cause. The thd_mismatch row stands in signoff/pending.

The lag gives up some of the accuracy that the integrator had. At the crossings where the fold needs the least and the most current from the CMFB, the outputs now settle 24.2 mV above VCM at sf_cold and 24.1 mV below at fs_hot (26.2 mV at fs with 1.62 V), so the power-up bench misses 20 mV there, while the three corners and the other crossings settle within 3.7 us (`make crossings`). Three ways were tried: the proportional loop with half the degeneration (21.1 mV at ff_hot), the pure integrator (within 5 mV everywhere, but windup under mismatch), and the lag. Holding both figures needs either one CMFB for each node instead of one for each OTA, or a fold whose demand on the CMFB follows the CMFB's own standing current over the corners, which lies in the OTA core.
