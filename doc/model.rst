OTA model
=========

model/ota.va is a Verilog-A model of the OTA with the twelve ports of the
subcircuit ``ota``, compiled by OpenVAF (``make model``) into
build/model/ota.osdi. It holds the OTA's differential output current as a
polynomial of its differential input, fitted at each corner from DC sweeps
of each of the four extracted OTAs in place, the few effects around it that
the biquad's loop does not cancel, and an even charge, fitted from AC, that
gives the drawn OTA's second harmonic. It is continuous in time and has no
event, delay or transition.

Equations
---------

With v = V(INP, INN) and vc the same voltage clamped to the fitted range
+/-vfit, the differential output current is::

    idiff = [(1 - w) P_c(v) + w P_t(v)] (1 + kicm (vic - vicm))

where P_c and P_t are the 9th-order polynomials c0 + c1 vc + ... + c9 vc^9
and t0 + ... + t9 vc^9, each continued beyond vfit along its slope at the
edge, vic is the input common mode, and w = (1 + tanh((V(ADAPT_OFF) -
vlogic) / 50 mV)) / 2 blends in the curve with the sense stage off. idiff is
the current out of OUTP into the load less the current out of OUTN, so half
of it leaves OUTP and half enters OUTN.

The differential output current also carries the time derivative of an even
charge::

    qeven = [(1 - w) ke + w kt] vc^2

which holds the second harmonic of the drawn OTA. Its current vanishes at DC
and its second harmonic rises 6 dB an octave.

Across the outputs the model has a differential conductance that rises with
the input swing, as the sense stage's boost raises the tail and fold
currents::

    gdiff = gout + gout2 vc^2 + gout4 vc^4

and the sum of the currents out of OUTP and OUTN is::

    icommon = -gcm (Vsense - VCM - voffset) + qin vc^2 + qout vo^2

where Vsense is the mean of SENSE_P and SENSE_N and vo is V(OUTP, OUTN)
clamped to +/-vfit. Both squares are clamped, because unclamped they gave the
model filter a second DC solution with node A near -21 V. IBN and IBP load
their bias sources as resistors that carry ibias at vibn and vibp, the
supply draws idd, and each input and output has its capacitance cin or cout
to VSS.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Fitted from
   * - c0 to c9
     - DC sweep of the input over +/-350 mV in 5 mV steps, outputs held at
       their common mode through 1 Ohm
   * - t0 to t9
     - the same sweep of Gm3 with ADAPT_OFF high and half its bias, as in
       test mode (Gm1, Gm2 and Gm4 take their c coefficients)
   * - vfit
     - 350 mV, the fitted range
   * - kicm, vicm
     - sweeps in 25 mV steps with the input common mode 10 mV up and down,
       as the least-squares scale of the whole curve against the fit
   * - gout, gout2, gout4
     - sweeps in 25 mV steps with the outputs held 10 mV apart either way
   * - gcm, voffset
     - a 20 mV step of the held output common mode, and that common mode
       less VCM
   * - qin, qout
     - the common-mode current of the input sweep and of a sweep of the
       outputs over +/-350 mV
   * - idd, ibias, vibn, vibp
     - the sweep at zero input and the filter's operating point
   * - cin, cout
     - AC at 1 MHz at the operating point, differential drive
   * - ke, kt
     - AC at 10 kHz at input offsets of -200, 0 and +200 mV, as the part of
       the imaginary transadmittance odd in the offset, 2 omega ke v (kt from
       the test-mode copy of Gm3, and equal to ke for Gm1, Gm2 and Gm4)
   * - vlogic
     - half the supply

Fit
---

The ``model`` bench (``tclsh scripts/model_bench.tcl``, one command bench of
signoff/gigquad.toml) takes the cells from $SIGNOFF_NETLIST, with the OTA as
its extraction, and writes its own decks into the run folder. It first finds
the filter's operating point with the transistor OTAs, the clock held low
and RST_N low, which is the state that the test logic keeps after reset, and
reads each OTA's input and output common modes and, through 0 V sources in
a copy of the biquad, the bias currents of its IBN and IBP pins. It then
sweeps the four extracted OTAs (and the test-mode copy of Gm3) side by side
at those common modes, fed those bias currents, with the tolerances of the
``ota`` bench (reltol 1e-6, abstol 1e-14 A).

scripts/model_fit.tcl fits the polynomial by Householder least squares on
the voltage scaled by vfit, and gives the largest difference of the fit
from the sweep over +/-350 mV in percent of the current at +300 mV
(``fit_residual_pct``, worst of the four OTAs), and the THD of each fitted
curve for a 600 mVpp sine, through the same harmonic measurement as the
``thd`` bench (``ota_thd_db``, worst of the four). The ``model_fit`` bench
runs the operating point, the sweeps and the fit alone, for the planted
fault. Each run leaves the model cards in ota_models.spice.

After the DC sweeps the same deck runs an AC analysis at 10 kHz and 1 MHz
with the input held at -200, 0 and +200 mV, and writes the imaginary part of
each OTA's differential output current for each offset.
``model_fit::even_charge`` takes ke as the least-squares slope of the 10 kHz
values against the offset divided by 2 omega, which keeps only the part odd
in the offset. The bench prints it as ``gm1_ke_ff_per_v`` and so on, and
logs the same figure read at 1 MHz, where the charge has rolled off.

The bench then builds the filter twice from netlist/biquad.spice, once with
the extracted OTAs and once with the four fitted models in their places,
the gates, capacitors, bias tree, VCM reference, comparator and test logic
being the same transistors in both, and runs each for 400 us at 600 mVpp
and 5 kHz with the clock held. Both THDs are measured by ``measure::thd``
over the second period, as in the ``thd`` bench, and the bench prints
``thd_transistor_db``, ``thd_model_db`` and their difference
``thd_error_db``. The simulations of a whole run took 4.2 minutes at tt,
5.1 at ss_cold and 3.7 at ff_hot, with at most one other simulation beside
them, of which the transistor filter took 1.7 to 2.2 minutes.

With the clock held the logic does not switch, which keeps the transistor
filter's run to about 2 minutes against 11 for the ``thd`` bench with the clock running. At tt the
transistor filter with the clock held gave -67.88 dB (run ``signoff sim
signoff/gigquad.toml model --corner tt``), the same figure to 0.01 dB as the
``thd`` bench with the clock running (run ``signoff sim signoff/gigquad.toml
thd --corner tt``), both with the extracted OTA.

Results
-------

Every figure below comes from one run of ``signoff sim
signoff/gigquad.toml model --corner CORNER`` for each corner. The fit and
the transistor THD are of the extracted OTA, the model THD of the model
fitted in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss_cold
     - ff_hot
   * - Gm at zero input, Gm1 (Gm4)
     - fit of the extracted OTA
     - 30.81 (30.82) uS
     - 29.93 (29.94) uS
     - 31.91 (31.92) uS
   * - Current at +300 mV, Gm1
     - fit of the extracted OTA
     - 9.285 uA
     - 9.182 uA
     - 9.408 uA
   * - Fit residual, worst OTA (limit 0.03%)
     - fit of the extracted OTA
     - 0.0196%
     - 0.0151%
     - 0.0243%
   * - Fit residual, test mode of Gm3
     - fit of the extracted OTA
     - 0.397%
     - 0.646%
     - 0.245%
   * - THD of the fitted curve, worst OTA (limit -40 dB)
     - fit of the extracted OTA
     - -56.11 dB
     - -47.21 dB
     - -52.89 dB
   * - Even charge ke, Gm1
     - AC of the extracted OTA
     - -306.6 fF/V
     - -209.1 fF/V
     - -428.8 fF/V
   * - Filter THD, 600 mVpp, 5 kHz
     - extracted OTA
     - -67.88 dB
     - -66.88 dB
     - -66.71 dB
   * - Filter THD, 600 mVpp, 5 kHz
     - model
     - -69.82 dB
     - -68.61 dB
     - -68.29 dB
   * - THD error (limit 3 dB)
     - model against extracted OTA
     - 1.94 dB
     - 1.73 dB
     - 1.58 dB

The Gm here is that of idiff, twice the 15 uS of the datasheet, which
counts half the difference of the output currents.

The model follows the transistors' third harmonic at tt (-72.09 dB against
-72.70 dB) and at ss_cold (-70.52 dB against -68.94 dB). At ff_hot its third
harmonic is 5.6 dB above the transistors' (-71.41 dB against -77.03 dB).
The extracted filter's second harmonic is dynamic, absent from its DC
transfer and from the schematic OTA, and the even charge gives the model
-74.61 dB at tt, -77.90 dB at ss_cold and -71.74 dB at ff_hot against
-72.15 dB, -75.50 dB and -69.24 dB for the extracted OTAs (see the note on
the second harmonic of the drawn OTA in the model). The model filter's
second harmonic therefore stays 2.4 to 2.5 dB below the transistors'.

Planted fault
-------------

tests/faults/sense_device_width.patch halves the width of the sense device
M5 of the adaptive bias in its schematic, from which the layout script
takes its sizes. In a copy of the project with the patch, ``make layout``
and ``signoff sim signoff/gigquad.toml model_fit --corner tt`` gave an
ota_thd_db of -32.20 dB (second harmonic -32.78 dB) and a fit residual of
0.0337%, against -56.11 dB and 0.0196% without it. The fault entry holds it
to the row model_ota_thd, the specification's THD limit of -40 dB applied
to each OTA's fitted curve.

Curves
------

``make -j3 curves`` runs the ``model_curves`` bench of curves/gigquad.toml
at each corner, outside CI. It fits the model at that corner as the
``model`` bench does and runs the model filter from 100 to 900 mVpp at
5 kHz and from 1 to 200 kHz at 600 mVpp. Each corner's two tables,
build/curves/CORNER_amplitude.txt and build/curves/CORNER_frequency.txt,
give the THD of each point, or ``failed`` with the simulator's message.
Beyond 700 mVpp the input leaves the fitted range of +/-350 mV, and the
model continues each curve along its slope at the edge, so those points are
the model's extrapolation.
Above a few kHz these curves are of the model alone: a single extracted OTA
at 10 kHz already shows a third harmonic 14 dB above that of its DC curve,
since its sense stage lags the input.

The runs of the three corner targets of ``make curves``
(``make build/curves/CORNER.log``, two side by side and then the third, with
the model holding the even charge) gave the tables below, every point from
the model filter fitted at its corner, and no point failed. Above 20 kHz the
even charge read from the extracted OTA's AC falls while the model's stays
(see the note on the second harmonic of the drawn OTA in the model), so the
model's second harmonic at those points is larger than that charge gives.

.. list-table::
   :header-rows: 1

   * - Amplitude at 5 kHz
     - tt
     - ss_cold
     - ff_hot
   * - 100 mVpp
     - -90.07 dB
     - -91.19 dB
     - -86.68 dB
   * - 200 mVpp
     - -84.05 dB
     - -82.26 dB
     - -79.47 dB
   * - 300 mVpp
     - -80.43 dB
     - -76.82 dB
     - -75.55 dB
   * - 400 mVpp
     - -77.30 dB
     - -73.51 dB
     - -73.26 dB
   * - 500 mVpp
     - -74.02 dB
     - -71.46 dB
     - -71.24 dB
   * - 600 mVpp
     - -69.82 dB
     - -68.61 dB
     - -68.29 dB
   * - 700 mVpp
     - -64.91 dB
     - -63.50 dB
     - -64.59 dB
   * - 800 mVpp
     - -64.67 dB
     - -62.98 dB
     - -64.54 dB
   * - 900 mVpp
     - -65.39 dB
     - -63.49 dB
     - -65.30 dB

.. list-table::
   :header-rows: 1

   * - Frequency at 600 mVpp
     - tt
     - ss_cold
     - ff_hot
   * - 1 kHz
     - -71.89 dB
     - -71.61 dB
     - -71.50 dB
   * - 2 kHz
     - -71.57 dB
     - -71.11 dB
     - -70.94 dB
   * - 5 kHz
     - -69.82 dB
     - -68.61 dB
     - -68.29 dB
   * - 10 kHz
     - -66.42 dB
     - -64.51 dB
     - -64.07 dB
   * - 20 kHz
     - -61.35 dB
     - -59.06 dB
     - -58.61 dB
   * - 50 kHz
     - -53.36 dB
     - -50.92 dB
     - -50.52 dB
   * - 100 kHz
     - -46.63 dB
     - -45.05 dB
     - -43.87 dB
   * - 200 kHz
     - -39.91 dB
     - -41.02 dB
     - -36.93 dB
