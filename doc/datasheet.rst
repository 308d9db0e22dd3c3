gigquad datasheet
=================

gigquad is a fully differential second-order Gm-C low-pass filter with a
500 kHz cutoff, for the analog input of a microcontroller's ADC. Four
identical folded-cascode OTAs with adaptive tail biasing and two capacitor
nodes form a two-integrator loop. Gm4 converts the input into node A, Gm2
integrates node A into node B, which is the output, Gm1 feeds node B back to
node A, and Gm3 damps node B. Each OTA has a transconductance of 15 uS, and
node A holds about 7.1 pF and node B about 3.6 pF of differential
capacitance, loads and parasitics included, for a Q near 0.707.

Every figure in this document comes from the schematic, in the run
``signoff run signoff/gigquad.toml`` unless another run is named.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, -40 to 85 C
   * - INP, INN
     - analog input
     - 600 mVpp differential full scale, common mode VCM +/- 50 mV
   * - OUTP, OUTN
     - analog output
     - to the ADC in track mode, 2 pF to VSS on each side
   * - VCM
     - analog output
     - 0.6 VDD from a poly divider of about 1.3 uA, decoupled to a pole
       near 120 kHz, for biasing the source; it drives no DC load
   * - IBIAS
     - analog input
     - 10 uA into an NMOS diode, which sits near 0.7 V
   * - CLK
     - digital input
     - 1 MHz nominal, 0.5 to 4 MHz
   * - RST_N
     - digital input
     - asynchronous, active low, forces normal mode
   * - TEST
     - digital input
     - asynchronous test request
   * - OSC_OUT
     - digital output
     - squared oscillation in test mode, low in normal mode, drives 10 pF
   * - ADC_TRACK
     - digital output
     - high while the test bias is on, from entry into test mode to one
       clock after exit; the ADC must track while it is high, because its
       sampling capacitance is part of the output node

Normal operation
----------------

With TEST low the filter passes INP and INN to OUTP and OUTN with unity gain
and a second-order Butterworth roll-off. The source should sit at VCM; the
inputs draw no DC current.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Cutoff (-3 dB from 5 kHz)
     - 511 kHz
     - 463 kHz
     - 568 kHz
     - ac
   * - Gain at 5 kHz
     - -0.05 dB
     - -0.05 dB
     - -0.06 dB
     - ac
   * - THD, 600 mVpp at 5 kHz
     - -57.2 dB
     - -39.3 dB
     - -55.1 dB
     - thd
   * - THD, input common mode 50 mV off VCM, the worse
     - -53.5 dB
     - -37.2 dB
     - -53.1 dB
     - thd_cm
   * - Input noise, 100 Hz to 500 kHz, at 85 C
     - 163 uVrms
     - 187 uVrms
     - 142 uVrms
     - noise
   * - 5 MHz tone over 50 kHz tone at the output
     - -40.2 dB
     - -41.6 dB
     - -38.8 dB
     - function
   * - Common-mode loop phase margin, worse node
     - 71 deg
     - 77 deg
     - 65 deg
     - cmfb
   * - Supply power at full swing (idle)
     - 216 uW (181 uW)
     -
     -
     - power

The cutoff is untrimmed and follows the OTAs' Gm over the corners. Over ten
mismatch samples at tt the worst THD is -40.5 dB. The THD at ss_cold misses
the -40 dB of the specification, as the design note "Filter THD across
mismatch from the sense stage" explains.

Power-up
--------

The filter needs no start-up circuit beyond the bench's bias current. After
a 10 us supply ramp the outputs are within 20 mV of VCM 1.1 us after VDD
reaches 90% at tt, and 4.4 us after at ss_cold. At ff_hot the outputs settle
25 mV above VCM and stay there, as the design note "Output common mode off
VCM at ff_hot" explains.

Test mode
---------

Raising TEST starts the oscillator. test_ctrl synchronises TEST in two
flip-flops on CLK, then in successive cycles opens the normal gates, enables
the comparator and halves the damping OTA's bias with its adaptive stage off,
closes the reversing gates and the 150 kOhm test resistor across the
outputs, and steps a 0.33 uA kick current into node A. In test mode the
input gates are open and Gm4's inputs are tied to VCM, so a signal held at
the input does not stop the oscillation. Lowering TEST reverses the sequence,
and no normal and reversing gates are ever closed together.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - OSC_OUT frequency over the cutoff
     - 0.935
     - 0.961
     - 0.918
     - test
   * - Start-up, TEST to full amplitude with OSC_OUT rail to rail
     - 17.8 us
     - 14.4 us
     - 22.3 us
     - test
   * - Oscillation amplitude at OUTP, OUTN
     - 383 mVpp
     - 433 mVpp
     - 289 mVpp
     - test
   * - Recovery after TEST falls, to within 20 mV
     - 5.6 us
     - 4.8 us
     - 4.8 us
     - test

The tester should count OSC_OUT over the last part of a test of at least
50 us and divide by the ratio above. The frequency is measured with the ADC
in track mode. With the ADC idle, node B loses 1 pF of its differential
capacitance and the ratio rises to 1.10 to 1.11 (bench test_idle), just
outside the specification's 1.1, so the ADC should be held in track mode
during test.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ota
     - Gm
     - 15.1 uS
     - 15.6 uS
     - 14.5 uS
   * - ota
     - Gm flatness over +/-300 mV
     - 2.4%
     - 11.7%
     - 7.3%
   * - ota
     - DC gain
     - 51.6 dB
     - 49.6 dB
     - 52.4 dB
   * - ota
     - supply current, idle
     - 17.2 uA
     - 16.8 uA
     - 17.6 uA
   * - tgate
     - on-resistance, worst over the signal range
     - 1.4 kOhm
     - 4.6 kOhm
     - 1.0 kOhm
   * - comparator
     - hysteresis
     - 17 mV
     - 13 mV
     - 20 mV
   * - comparator
     - delay at 20 mV overdrive
     - 36 ns
     - 36 ns
     - 36 ns
   * - bias_tree
     - worst output error against its ratio
     - 1.0%
     - 1.1%
     - 1.2%
   * - test_ctrl
     - sequence errors, gate overlap
     - 0, 0 ns
     - 0, 0 ns
     - 0, 0 ns

test_ctrl is 15 sky130_fd_sc_hd cells (231 um2 by the typical Liberty).
