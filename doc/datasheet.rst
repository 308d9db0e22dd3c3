gigquad datasheet
=================

gigquad is a fully differential second-order Gm-C low-pass filter with a
500 kHz cutoff, for the analog input of a microcontroller's ADC. Four
identical folded-cascode OTAs with adaptive tail biasing and two capacitor
nodes form a two-integrator loop. Gm4 converts the input into node A, Gm2
integrates node A into node B, which is the output, Gm1 feeds node B back to
node A, and Gm3 damps node B. Each OTA has a transconductance of 15 uS, and
node A holds about 7.1 pF and node B about 3.6 pF of differential
capacitance, loads and parasitics included, for a Q near 0.707. Node B's
floating pair is a little smaller than half of node A's, so that Q stays
near 0.707 at ff_hot, where the OTAs' phase lag raises it.

Every figure in this document comes from the run ``signoff run
signoff/gigquad.toml``, with the drawn OTA's extraction in all four places
and the kit's logic cells as signoff extracts them from the kit's layout,
unless another run is named.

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
     - asynchronous, active low, forces normal mode, held low at power-up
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
     - 473.7 kHz
     - 407.5 kHz
     - 555.9 kHz
     - ac
   * - Gain at 5 kHz
     - -0.023 dB
     - -0.027 dB
     - -0.022 dB
     - ac
   * - THD, 600 mVpp at 5 kHz
     - -74.0 dB
     - -73.2 dB
     - -73.5 dB
     - thd
   * - Second harmonic, 600 mVpp at 5 kHz
     - -128.5 dB
     - -129.2 dB
     - -128.2 dB
     - thd
   * - THD, 600 mVpp at 50 kHz
     - -54.5 dB
     - -52.7 dB
     - -54.4 dB
     - thd_50k
   * - THD, 600 mVpp at 100 kHz
     - -41.1 dB
     - -42.0 dB
     - -40.1 dB
     - thd_100k
   * - THD, input common mode 50 mV off VCM, the worse
     - -68.9 dB
     - -67.3 dB
     - -69.7 dB
     - thd_cm
   * - Input noise, 100 Hz to 500 kHz, at 85 C
     - 181.2 uVrms
     - 216.5 uVrms
     - 151.1 uVrms
     - noise
   * - 5 MHz tone over 50 kHz tone at the output
     - -41.1 dB
     - -43.3 dB
     - -38.9 dB
     - function
   * - Common-mode loop phase margin, worse node
     - 61.7 deg
     - 69.1 deg
     - 54.2 deg
     - cmfb
   * - Supply power at full swing (idle)
     - 238.6 uW (215.2 uW)
     - 
     - 
     - power

The thd and thd_cm benches hold CLK low after the reset, since the logic
holds its outputs in normal mode, and a running clock gave the same THD to
0.01 dB (the note on THD runs and the logic's clock). The cutoff is untrimmed and follows the OTAs' Gm over the corners.

Across mismatch the THD at 5 kHz is set by the second harmonic of each
OTA's mismatch. Each device's draw follows its place in the netlist, which
the extraction of the OTA writes in sorted order.

.. list-table::
   :header-rows: 1

   * - Mismatch run, extracted OTA
     - THD at 5 kHz, 600 mVpp
     - Run
   * - 10 samples at tt
     - -62.4 to -46.9 dB
     - sign-off run
   * - 60 samples at ss_cold, the same draw
     - -66.0 to -44.3 dB
     - ``make mismatch``
   * - 60 samples at ff_hot, the same draw
     - -70.2 to -44.6 dB
     - ``make mismatch``

The THD rises with the tone's frequency, since the adaptive bias follows the
square of the input with a lag. A full-scale tone meets -40 dB at every
corner up to 100 kHz, a fifth of the cutoff, with -40.1 to -42.0 dB there
(see the curve of THD against frequency below).

Power-up
--------

The filter needs no start-up circuit beyond the bench's bias current.
test_ctrl has no power-on reset, so RST_N must be held low until VDD is
within its range. With RST_N high and CLK stopped, the logic can come up
outside normal mode, and the filter then does not pass its input. After
a 10 us supply ramp the outputs are within 20 mV of VCM 1.1 us after VDD
reaches 90% at tt, 6.1 us after at ss_cold, 2.2 us after at ff_hot and
1.1 us after at ff_hot with 1.62 V.

Test mode
---------

Raising TEST starts the oscillator. test_ctrl synchronises TEST in two
flip-flops on CLK, then in successive cycles opens the normal gates, enables
the comparator and halves the damping OTA's bias with its sense stage off and
a second resistor across its degeneration, closes the reversing gates and the
123 kOhm test resistor across the outputs, switches 0.53 pF of each side's grounded capacitance off node B, and steps a 0.33 uA kick current into node A. In test mode the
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
     - 1.004
     - 1.042
     - 0.967
     - test
   * - Start-up, TEST to full amplitude with OSC_OUT rail to rail
     - 9.6 us
     - 10.3 us
     - 10.9 us
     - test
   * - Oscillation amplitude at OUTP, OUTN
     - 522 mVpp
     - 549 mVpp
     - 474 mVpp
     - test
   * - Recovery after TEST falls, to within 20 mV
     - 5.3 us
     - 4.9 us
     - 5.3 us
     - test
   * - Recovery with 300 mV held at the input
     - 6.4 us
     - 5.3 us
     - 6.7 us
     - test_input

The damping OTA's limiting pulls the oscillation under the natural
frequency, and the capacitance that test mode switches off node B brings it
back towards the cutoff.

The tester should count OSC_OUT over the last part of a test of at least
50 us and divide by the ratio above. The frequency is measured with the ADC
in track mode, which ADC_TRACK asks for. With the ADC idle but tracking
through the test, the ratio is 0.967 to 1.042 (bench test_idle).

Test logic
----------

test_ctrl is a five-state machine whose outputs come straight from
flip-flops. ARMED follows on the third rising clock edge after TEST rises,
REVERSED and KICKED on the next two, and RELEASED on the third edge after
TEST falls, then NORMAL. RST_N forces NORMAL at once. A TEST pulse that no
rising clock edge samples is ignored, and one that a single edge samples
gives one clock of ARMED and returns through RELEASED without closing the
reversing gates.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Failed checks of the logic bench, 11 cases at 0.5, 1 and 4 MHz
     - 0 of 69
     - logic, RTL in Icarus around the model filter
   * - Outputs unknown after reset
     - 0
     - logic, Icarus reset test
   * - Worst setup slack, four Liberty corners, 5% derate, 4 MHz
     - 24.26 ns, TEST against its bound of a tenth of the period
     - flow
   * - Worst flip-flop to flip-flop setup slack
     - 246.7 ns
     - flow
   * - Worst hold slack
     - 0.105 ns
     - flow
   * - REV falling before NORM rises when RST_N falls, routed netlist
     - 0.005 ns at ff_100C_1v95
     - flow
   * - Routing, antenna, slew, capacitance and fanout violations
     - 0
     - flow
   * - Cells and area in the flow's layout, tap cells included
     - 44 cells, 359 um2
     - flow

The logic bench, its cases and checks are described in the test logic note
(doc/test_logic.rst) and the flow in the flow note (doc/flow.rst). The flow
times ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95, the kit's
fast Liberty being at 1.95 V, below the 1.98 V of the specification's range.
In the routed netlist NORM's set path and REV's clear path from RST_N are
nearly equal, so break-before-make at a reset holds by 5 ps at the fast hot
corner, where the synthesised netlist of the transistor benches gives 0.71
ns at tt.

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
     - 15.03 uS
     - 14.56 uS
     - 15.60 uS
   * - ota
     - Gm flatness over +/-300 mV
     - 3.26%
     - 2.39%
     - 4.66%
   * - ota
     - DC gain
     - 56.7 dB
     - 55.1 dB
     - 57.5 dB
   * - ota
     - Gm pole
     - 62.9 MHz
     - 84.2 MHz
     - 51.5 MHz
   * - ota
     - supply current, idle
     - 24.2 uA
     - 23.4 uA
     - 24.9 uA
   * - ota
     - Gm3t Rt at test bias
     - 1.78
     - 1.97
     - 1.56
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
     - 3.6%
     - 2.9%
     - 3.7%
   * - test_ctrl
     - sequence errors, gate overlap
     - 0, 0 ns
     - 0, 0 ns
     - 0, 0 ns

test_ctrl is 15 sky130_fd_sc_hd cells (231 um2 by the typical Liberty).

Model
-----

The OTA's Verilog-A model (model/ota.va, compiled by OpenVAF) holds each
OTA's differential output current as a ninth-order polynomial of its input,
fitted at each corner from DC sweeps of the four extracted OTAs in place,
with the output conductance, the common-mode loop, the bias pins and the
capacitances around it, the lag of the sense stage's boost as one or two
stages of a continuous-time state fitted from AC at input offsets, and the
common-mode loop's slow path fitted from AC of the output common mode. The
model note (doc/model.rst) gives its equations and fit. The ``model`` bench
fits it and runs the filter with the extracted OTAs and with the models, at
600 mVpp with the clock held, at 5 kHz and at 50 kHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Filter THD at 5 kHz, extracted OTAs
     - -74.04 dB
     - -73.24 dB
     - -73.53 dB
   * - Filter THD at 5 kHz, model OTAs fitted to them
     - -74.05 dB
     - -73.80 dB
     - -73.20 dB
   * - THD error at 5 kHz (model_thd, at most 3 dB)
     - 0.02 dB
     - 0.56 dB
     - 0.33 dB
   * - Filter THD at 50 kHz, extracted OTAs
     - -54.52 dB
     - -52.66 dB
     - -54.35 dB
   * - Filter THD at 50 kHz, model OTAs fitted to them
     - -55.12 dB
     - -52.45 dB
     - -53.86 dB
   * - THD error at 50 kHz (model_thd_50k, at most 3 dB)
     - 0.60 dB
     - 0.21 dB
     - 0.49 dB
   * - Fit residual, worst OTA (model_fit_residual, at most 0.03%)
     - 0.0068%
     - 0.0044%
     - 0.0102%
   * - THD of the fitted curve alone, worst OTA (model_ota_thd, at most -40 dB)
     - -55.8 dB
     - -54.6 dB
     - -51.8 dB

The figures above come from the model bench of the sign-off run, with the
extracted OTA in all four places of the filter and the model fitted to it
at each corner. The drawn OTA's halves mirror each other, so its fit
carries an even charge of under 0.1 fF/V and the filter's second
harmonic at 5 kHz lies between -128 and -130 dB. The model's common-mode
loop weakens with the output swing and acts partly behind a pole, as the
CMFB does (the model note). The planted fault sense_device_width misses
model_ota_thd in the sign-off run's fault check, with -35.49 to -33.32 dB
over the three corners.

Sign-off rows
-------------

The table holds every row of the sign-off configuration that has a figure.
The extracted lines come from ``signoff run signoff/gigquad.toml``, with the
drawn OTA's extraction in all four places of the filter and the model fitted
from it. The schematic lines come from ``make schematic``, the same run with
the OTA's transistor netlist in all four places and no planted faults, and
their model rows from ``make schematic_model``, the model bench alone after
the model's last change. Rows
of the logic and the flow do not depend on the OTA and appear in both. A
mismatch line gives the worst sample and the range of the samples at tt.

.. include:: results.rst

Crossings and mismatch
----------------------

``make crossings`` runs each block's shortest bench once at nine crossings
of the specification's ranges, the test bench at 0.5 and 4 MHz, and 30
mismatch samples of the thd bench at tt with the seed 20261, all with the
extracted OTA (doc/crossings.rst).

.. list-table::
   :header-rows: 1

   * - Figure
     - Over the crossings
   * - THD, 600 mVpp at 5 kHz
     - -73.8 to -64.5 dB, the worst at ff_hot_low_supply
   * - Cutoff, untrimmed
     - 364 to 633 kHz
   * - Test frequency over the cutoff
     - 0.963 to 1.051
   * - Test start-up
     - at most 16.5 us, at the 0.5 MHz clock
   * - Test amplitude
     - at most 661 mVpp, over 600 mVpp at two crossings
   * - Common-mode loop phase margin
     - at least 51.3 deg
   * - Outputs within 20 mV of VCM after power-up
     - at most 6.4 us
   * - THD, 30 mismatch samples at tt
     - -64.9 to -47.5 dB, median -52.7 dB

The test amplitude at the crossings with high passives (661 mVpp at
ff_hot_high_passives), the OTA's Gm flatness (up to 13.7% at
ss_cold_low_passives) and Gm3t Rt (1.40 to 2.20) stand in signoff/pending.

Curves
------

.. image:: plots/frequency_response.png

The frequency response at the three corners, with the extracted OTA, lies
against an ideal second-order Butterworth response at 500 kHz.

.. image:: plots/thd_amplitude.png

.. image:: plots/thd_frequency.png

THD against amplitude and frequency comes from the model filter, fitted at
each corner to the extracted OTA, and the transistor filter with the
extracted OTA at 5, 20, 50, 100 and 200 kHz, both from ``make -j 3
curves`` on the present drawing. Above 700 mVpp the input leaves the fitted
range and the model continues along the slope at its edge. At 600 mVpp the
model lies within 0.6 dB of the extracted filter up to 50 kHz at every
corner, except at ff_hot at 20 kHz, where it lies 1.0 dB above it. Above
50 kHz it understates the THD, by 0.6 to 1.9 dB at 100 kHz and 1.3 to
2.4 dB at 200 kHz. The extracted filter gives -41.1, -42.0 and -40.1 dB at
100 kHz at tt, ss_cold and ff_hot, within the stretch row's -40 dB.

.. image:: plots/test_mode.png

.. image:: plots/ota_layout.png

The plots are drawn by ``make plots`` with gnuplot from the last sign-off
run and ``make curves``, and with KLayout from the OTA's GDS.
