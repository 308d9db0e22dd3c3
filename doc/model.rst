OTA model
=========

model/ota.va is a Verilog-A model of the OTA with the twelve ports of the
subcircuit ``ota``, compiled by OpenVAF (``make model``) into
build/model/ota.osdi. It holds the OTA's differential output current as a
polynomial of its differential input, fitted at each corner from DC sweeps
of each of the four extracted OTAs in place, the few effects around it that
the biquad's loop does not cancel, an even charge that gives the drawn OTA's
second harmonic, and the lag of the sense stage's boost behind the squared
input as one or two stages of a continuous-time state, both fitted from AC
of the same OTAs. It is continuous in time and has no event, delay or
transition.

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

The boost's lag adds to P_c the current::

    ilag = vc (x - s) [share1 + share2 (x + s)]

where s = (vc / vfit)^2 is the squared input as a fraction of its value at
the edge of the fitted range and x is the boost state. The state follows s
through one or two stages (``stages``), each a state x_k that obeys::

    dx_k/dt = 2 pi f(x_k) (x_(k-1) - x_k),    f(x) = pole0 + pole1 x + pole2 x^2

with x_0 = s and x the state of the last stage. f is taken at x_k bounded to
0 to 1, so that each stage has the one DC solution x_k = s. At DC ilag is
therefore zero and the DC curve is P_c alone. In small signal at an input
offset v the lag removes from the Gm, above the stages' pole, the share::

    L(v) = 2 s (share1 + 2 share2 s)

so that the transadmittance is::

    Y(v, f) = P_c'(v) - L(v) [1 - (1 + j f / f(s))^-stages]

The pole rises with the state, as the sense stage's mirrors carry more
current. Each stage lies on an internal node as a 1 pF capacitor charged by
a current. ilag is weighted by 1 - w, so the test-mode curve has no lag.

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
   * - stages, pole0 to pole2, share1, share2
     - AC from 1 kHz to 10 MHz, four points a decade, at input offsets in
       50 mV steps over +/-350 mV, as the part of the transadmittance even in
       the offset (see the fit of the lag below)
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

After the DC sweeps the same deck runs an AC analysis from 1 kHz to 10 MHz,
four points a decade, with the input held at each offset from -350 to
+350 mV in 50 mV steps, and writes the real and imaginary parts of each
OTA's differential output current. ``model_fit::even_charge`` takes ke from
the offsets of -200, 0 and +200 mV as the least-squares slope of the 10 kHz
imaginary part against the offset divided by 2 omega, which keeps only the
part odd in the offset. The bench prints it as ``gm1_ke_ff_per_v`` and so
on, and logs the same figure read at 1 MHz, where the charge has rolled off.

``model_fit::boost_lag`` fits the lag from the same tables. For each pair of
opposite offsets it takes the part of the transadmittance even in the
offset and divides it by the transadmittance at zero offset, in units of
its value at 1 kHz, which removes the OTA's own poles, since the lag
vanishes at zero offset. Through the result it fits a Gm, a share L and a
pole f, for one stage and for two, the pole by a search on a log grid a
decade beyond the frequencies at each end and a golden-section refinement,
the Gm and share by least squares at each pole. The stage count whose sum of
squared residuals over all offsets is smaller is kept, since both have the
same parameters. share1 and share2 are the least-squares fit of L(v) over
the offsets, and pole0 to pole2 the fit of f against the state s in relative
error, of the highest order up to two that stays positive over the state
from 0 to 1. If the lag explains less than three quarters of the spread of
the responses about their Gm, the model carries none. The bench prints the
stages, the share and the pole at +300 mV (``gm1_lag_stages``,
``gm1_lag_share_us``, ``gm1_lag_pole_khz`` and so on) and logs each offset's
share and pole.

Once the model cards are written, the bench runs the four models in the
sweeps' fixture with AC at -300 and +300 mV. At every frequency the even part
of each model's transadmittance must lie within 0.1% of the curve's slope
from the fitted response P_c'(v) - L(v) [1 - (1 + j f/f(s))^-stages], the
slope also taken even in the input, or the bench fails. This holds the
model to the lag that the fit gives. At tt the four lay within 0.001%.

The bench then builds the filter twice from netlist/biquad.spice, once with
the extracted OTAs and once with the four fitted models in their places,
the gates, capacitors, bias tree, VCM reference, comparator and test logic
being the same transistors in both, and runs each at 600 mVpp with the
clock held: for 400 us at 5 kHz, measured by ``measure::thd`` over the
second period as in the ``thd`` bench, and for five periods at 50 kHz from
the operating point, measured over the last two, with the time steps of the
``thd_50k`` bench. It prints ``thd_transistor_db``, ``thd_model_db`` and
their difference ``thd_error_db`` at 5 kHz, and ``thd_transistor_50k_db``,
``thd_model_50k_db`` and ``thd_error_50k_db`` at 50 kHz.

With the clock held the logic does not switch, which keeps the transistor
filter's run at 5 kHz to about 2 minutes against 11 for the ``thd`` bench
with the clock running. At tt the transistor filter at 50 kHz with the clock
held gave -15.57 dB in the model bench, the same figure as the
``thd_50k`` bench, which holds the clock in its deck too (``signoff sim
signoff/gigquad.toml thd_50k --corner tt``), both with the extracted OTA.

Results
-------

Every figure below comes from one run of ``signoff sim
signoff/gigquad.toml model --corner CORNER --samples 0`` for each corner.
The fit and the transistor THD are of the extracted OTA, the model THD of
the model fitted in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss_cold
     - ff_hot
   * - Gm at zero input, Gm1 (Gm4)
     - fit of the extracted OTA
     - 29.65 (29.66) uS
     - 29.14 (29.15) uS
     - 30.29 (30.30) uS
   * - Current at +300 mV, Gm1
     - fit of the extracted OTA
     - 8.854 uA
     - 8.889 uA
     - 8.813 uA
   * - Fit residual, worst OTA (limit 0.03%)
     - fit of the extracted OTA
     - 0.0250%
     - 0.0188%
     - 0.0296%
   * - Fit residual, test mode of Gm3
     - fit of the extracted OTA
     - 0.359%
     - 0.574%
     - 0.214%
   * - THD of the fitted curve, worst OTA (limit -40 dB)
     - fit of the extracted OTA
     - -64.06 dB
     - -49.63 dB
     - -47.16 dB
   * - Even charge ke, Gm1
     - AC of the extracted OTA
     - -355.6 fF/V
     - -234.6 fF/V
     - -506.1 fF/V
   * - Stages of the lag, Gm1
     - AC of the extracted OTA
     - 2
     - 2
     - 2
   * - Lagging share of the Gm at +300 mV, Gm1
     - AC of the extracted OTA
     - 13.18 uS
     - 11.50 uS
     - 14.77 uS
   * - Pole of each stage at +300 mV, Gm1
     - AC of the extracted OTA
     - 375.4 kHz
     - 521.6 kHz
     - 289.9 kHz
   * - Spread of the transadmittance that the lag explains, Gm1
     - AC of the extracted OTA
     - 99.37%
     - 98.78%
     - 99.42%
   * - Filter THD, 600 mVpp, 5 kHz
     - extracted OTA
     - -66.90 dB
     - -66.87 dB
     - -64.46 dB
   * - Filter THD, 600 mVpp, 5 kHz
     - model
     - -67.62 dB
     - -67.67 dB
     - -64.88 dB
   * - THD error at 5 kHz (limit 3 dB)
     - model against extracted OTA
     - 0.73 dB
     - 0.80 dB
     - 0.42 dB
   * - Filter THD, 600 mVpp, 50 kHz
     - extracted OTA
     - -15.57 dB
     - -19.19 dB
     - -13.46 dB
   * - Filter THD, 600 mVpp, 50 kHz
     - model
     - -26.57 dB
     - -31.24 dB
     - -22.46 dB
   * - THD error at 50 kHz (limit 3 dB)
     - model against extracted OTA
     - 11.00 dB
     - 12.05 dB
     - 9.00 dB
   * - Run time of the bench
     -
     - 8.6 min
     - 9.3 min
     - 7.0 min

The Gm here is that of idiff, twice the 15 uS of the datasheet, which
counts half the difference of the output currents. The lag takes 46% of
the Gm at +300 mV at tt, and its fitted pole runs from 39 kHz at zero state
to 420 kHz at 350 mV (52 kHz at +50 mV in the log).

At 5 kHz the model follows the transistors' third harmonic within 3.4 dB
(-77.7 against -74.3 dB at tt, -72.6 against -69.7 dB at ss_cold, -75.8
against -79.1 dB at ff_hot) and its second harmonic stays 2.4 to 2.6 dB
below the extracted filter's (-72.9 against -70.4 dB at tt). The same
command on the model without the lag gave an error of 1.35 dB at tt.

At 50 kHz the model misses the row model_thd_50k by 6 to 9 dB at every
corner, and the row stands in signoff/pending. The extracted filter's
distortion there comes from its common mode: the fold copies follow the
boost through one more mirror than the tails and sinks, and their pulses of
common-mode current pull node B's common mode 255 mV down at each output
peak at tt, where the output jumps and the third to ninth harmonics lie
within 8 dB of each other (-20.0, -19.9, -23.0 and -27.9 dB for the odd
ones at tt). The model's common mode is fitted at the operating point and
does not follow. The note on the model THD at 50 kHz gives the three
structures tried and the figures behind this cause. The lag fits the
small-signal response of the present OTA to 0.6% of its spread, and the
same fit refits itself on the OTA being redesigned for poles above 2 MHz,
where the lag and the common-mode pulses that it drives should move a
decade higher.

The simulations of a run took the times in the table, with at most one
other simulation beside them: the sweeps 33 to 146 s, the transistor filter
at 5 kHz 101 to 129 s and at 50 kHz 198 to 214 s, the model filter 26 to 34 s
at 5 kHz and 41 to 61 s at 50 kHz. The AC of the lag added about 2 s to the
sweeps at tt and the check of the models under 0.1 s. The comparison at
50 kHz added 4.0 to 4.6 minutes a corner, for a bench of about 4 minutes
before.

Planted fault
-------------

tests/faults/sense_device_width.patch halves the width of the sense device
M5 of the adaptive bias in its schematic, from which the layout script
takes its sizes. In a copy of the project with the patch, ``make views``
and ``signoff sim signoff/gigquad.toml model_fit --corner tt`` gave an
ota_thd_db of -30.72 dB and a fit residual of 0.0393%, against -64.06 dB and
0.0250% without it, both of the extracted OTA, and the check of the lag
passed within 0.001% at every OTA. The fault entry holds it to the row
model_ota_thd, the specification's THD limit of -40 dB applied to each
OTA's fitted curve, which the fault misses.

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
the model's extrapolation. The model's curves follow the boost's lag by
themselves, since the lag is fitted in the same run.

``make build/curves/tt.log``, with the model carrying the lag, took 14.3
minutes and gave the tables below from the model filter fitted at tt, with no
point failed. The transistor column comes from the extracted filter with the
clock held: the ``model`` bench at 5 and 50 kHz, ``signoff sim
curves/gigquad.toml thd_20k --corner tt`` and ``signoff sim
signoff/gigquad.toml thd_100k --corner tt``. The earlier column gives the
extracted filter's figures of finding 18 in the design review's review of
the drawn OTA, taken with the netlists of that review, whose bench biased
the filter at 11.09 uA (finding 20). The other corners were not rerun with
the lag.

.. list-table::
   :header-rows: 1

   * - Frequency at 600 mVpp
     - Model
     - Extracted OTA
     - Extracted OTA, earlier
   * - 1 kHz
     - -70.30 dB
     -
     -
   * - 2 kHz
     - -70.28 dB
     -
     -
   * - 5 kHz
     - -67.62 dB
     - -66.90 dB
     - -67.9 dB
   * - 10 kHz
     - -57.05 dB
     -
     - -57.5 dB
   * - 20 kHz
     - -44.02 dB
     - -37.41 dB
     - -41.0 dB
   * - 30 kHz
     -
     -
     - -29.7 dB
   * - 50 kHz
     - -26.55 dB
     - -15.57 dB
     - -19.2 dB
   * - 100 kHz
     - -17.51 dB
     - -11.89 dB
     - -13.8 dB
   * - 200 kHz
     - -18.22 dB
     -
     -

.. list-table::
   :header-rows: 1

   * - Amplitude at 5 kHz
     - Model, tt
   * - 100 mVpp
     - -84.51 dB
   * - 200 mVpp
     - -76.86 dB
   * - 300 mVpp
     - -73.45 dB
   * - 400 mVpp
     - -71.53 dB
   * - 500 mVpp
     - -70.07 dB
   * - 600 mVpp
     - -67.62 dB
   * - 700 mVpp
     - -63.29 dB
   * - 800 mVpp
     - -62.95 dB
   * - 900 mVpp
     - -63.23 dB

The model's THD against frequency now rises with the lag, from -67.6 dB at
5 kHz to -26.6 dB at 50 kHz, where the model without the lag gave -51.96 dB
(the model filter deck of the ``model`` bench at tt before the lag, rerun at
50 kHz).
It stays below the transistors' from 20 kHz up, by 6.6 dB at 20 kHz,
11.0 dB at 50 kHz and 5.6 dB at 100 kHz, for the common-mode cause given in
the note on the model THD at 50 kHz.
