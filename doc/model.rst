OTA model
=========

model/ota.va is a Verilog-A model of the OTA with the twelve ports of the
subcircuit ``ota``, compiled by OpenVAF (``make model``) into
build/model/ota.osdi. It holds the OTA's differential output current as a
polynomial of its differential input, fitted at each corner from DC sweeps
of each of the four extracted OTAs in place, the few effects around it that
the biquad's loop does not cancel, among them a common-mode loop that
weakens with the output swing, an even charge that gives the drawn OTA's
second harmonic, the lag of the sense stage's boost behind the squared input
as one or two stages of a continuous-time state, and the slow path of the
common-mode loop behind a pole, the last three fitted from AC of the same
OTAs. It is continuous in time and has no event, delay or transition.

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
currents, and with the output swing::

    gdiff = gout + gout2 vc^2 + gout4 vc^4 + vo^2 (gswing + gswing2 vc^2 + gswing4 vc^4)

where vo is V(OUTP, OUTN) clamped to +/-vfit. The sum of the currents out of
OUTP and OUTN is::

    icommon = -[(1 - slow_share) iloop + slow_share y] + qin vc^2 + qout vo^2

    iloop = (gcm + gcm2 vo^2 + gcm4 vo^4) (Vsense - VCM - voffset)

where Vsense is the mean of SENSE_P and SENSE_N and y follows iloop through
one pole::

    dy/dt = 2 pi slow_pole (iloop - y)

The loop's conductance falls with the output swing, since the swing drives
the CMFB's sense pairs towards cut-off, and the slow share is the part of
the loop that acts through the CMFB's integrator. The swing weakens the loop
ahead of the pole, as in the CMFB, where the sense pairs feed both paths. y
lies on an internal node as a 1 pF capacitor, one volt to the microamp. The
output swing is clamped in every square, because the unclamped squares of
the common-mode currents gave the model filter a second DC solution with
node A near -21 V. IBN and IBP load their bias sources as resistors that
carry ibias at vibn and vibp, the supply draws idd, and each input and
output has its capacitance cin or cout to VSS.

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
   * - gout, gout2, gout4, gswing, gswing2, gswing4
     - sweeps of the input in 25 mV steps with the outputs held 10, 150 and
       300 mV apart either way, as one least-squares fit of the conductance
       in the input and the output swing
   * - gcm, gcm2, gcm4
     - sweeps of the outputs over +/-350 mV in 25 mV steps with the output
       common mode 10 mV up and down
   * - voffset
     - the held output common mode less VCM
   * - slow_share, slow_pole
     - AC of the output common mode from 1 kHz to 1 MHz, four points a
       decade, at zero input and output (see the fit of the loop below)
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
the voltage scaled by vfit, then reweights each point by the square root of
its residual over the largest and fits again, twenty times, as in Lawson's
algorithm, and keeps the pass with the smallest largest residual. This
moves the fit towards the smallest largest difference from the sweep, the
figure that the row judges. It gives that difference over +/-350 mV in
percent of the current at +300 mV (``fit_residual_pct``, worst of the four
OTAs), and the THD of each fitted curve for a 600 mVpp sine, through the
same harmonic measurement as the ``thd`` bench (``ota_thd_db``, worst of
the four). The ``model_fit`` bench runs the operating point, the sweeps and
the fit alone, for the planted fault. Each run leaves the model cards in
ota_models.spice.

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

The output conductance and the common-mode loop come from the sweeps with
the outputs held apart and with their common mode moved.
``model_fit::output_conductance`` takes, at each input and for each pair of
output offsets +/-vo, the conductance -(i(vo) - i(-vo)) / 2 vo, and fits it
over all inputs and the three swings at once by least squares as g(v) +
vo^2 h(v), with g and h even polynomials of the input to the fourth order.
``model_fit::conductance`` fits the loop's conductance, the change of the
common-mode current between the output common mode 10 mV up and down, as an
even polynomial of the output swing. The last analysis of the deck is an AC
of the output common mode from 1 kHz to 10 MHz with the input and output at
zero, which writes each OTA's common-mode current. ``model_fit::common_loop``
takes out the current of the output capacitance, 2 omega cout, and fits a
conductance and the share of it behind one pole through the points up to
1 MHz, by the same pole search and least squares as the lag with one stage.
The loop's fast path has a pole of its own near 3 MHz, which the model does
not carry, and the band stops below it. If the pole explains less than three
quarters of the spread of the response, the model carries no slow path. The
bench prints the loop's conductance at zero swing, its change at 300 mV of
output swing, the slow share and its pole (``gm1_loop_us``,
``gm1_loop_swing_pct``, ``gm1_loop_slow_pct``, ``gm1_loop_pole_khz`` and so
on).

Once the model cards are written, the bench runs the four models in the
sweeps' fixture with AC at -300 and +300 mV, and with AC of the output
common mode at zero input. At every frequency the even part of each model's
transadmittance must lie within 0.1% of the curve's slope from the fitted
response P_c'(v) - L(v) [1 - (1 + j f/f(s))^-stages], the slope also taken
even in the input, and each model's common-mode response, less that of its
output capacitance, within 0.1% of gcm from the fitted loop up to 1 MHz, or
the bench fails. This holds the model to the lag and the loop that the fit
gives. On the schematic the transadmittance lay within 0.001% and the loop
within 0.003% at every corner.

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
filter's run at 5 kHz to about a minute against 11 for the ``thd`` bench
with the clock running. At 50 kHz with the clock held the model bench's
transistor filter on the schematic gives -53.48, -49.10 and -57.19 dB at tt,
ss_cold and ff_hot, against -53.8, -49.4 and -57.2 dB from the ``thd_50k``
bench (``signoff sim signoff/gigquad.toml thd_50k --corner C --schematic
--samples 0``, given in the note on the boost lag across the passband),
which holds the clock in its deck too.

Results
-------

Every figure below comes from one run of ``signoff sim
signoff/gigquad.toml model --corner CORNER --schematic --samples 0`` for
each corner, on the schematic of the redesigned boost path, whose layout is
yet to be redrawn. The fit and the transistor THD are of the schematic OTA,
the model THD of the model fitted in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss_cold
     - ff_hot
   * - Gm at zero input, Gm1 (Gm4)
     - fit of the schematic OTA
     - 30.18 (30.19) uS
     - 28.87 (28.89) uS
     - 31.64 (31.64) uS
   * - Current at +300 mV, Gm1
     - fit of the schematic OTA
     - 9.091 uA
     - 8.787 uA
     - 9.405 uA
   * - Fit residual, worst OTA (limit 0.03%)
     - fit of the schematic OTA
     - 0.0174%
     - 0.0195%
     - 0.0169%
   * - Fit residual, test mode of Gm3
     - fit of the schematic OTA
     - 0.269%
     - 0.674%
     - 0.132%
   * - THD of the fitted curve, worst OTA (limit -40 dB)
     - fit of the schematic OTA
     - -56.15 dB
     - -49.68 dB
     - -59.47 dB
   * - Stages of the lag, Gm1
     - AC of the schematic OTA
     - 2
     - 2
     - 2
   * - Lagging share of the Gm at +300 mV, Gm1
     - AC of the schematic OTA
     - 13.02 uS
     - 12.41 uS
     - 14.13 uS
   * - Pole of each stage at +300 mV, Gm1
     - AC of the schematic OTA
     - 4218 kHz
     - 4595 kHz
     - 3885 kHz
   * - Spread of the transadmittance that the lag explains, Gm1
     - AC of the schematic OTA
     - 99.86%
     - 99.73%
     - 99.91%
   * - Common-mode loop at zero swing, Gm1
     - sweeps of the schematic OTA
     - 49.71 uS
     - 47.66 uS
     - 50.03 uS
   * - Change of the loop at 300 mV of output swing, Gm1
     - sweeps of the schematic OTA
     - -35.8%
     - -38.3%
     - -35.4%
   * - Slow share of the loop and its pole, Gm1
     - AC of the schematic OTA
     - 79.7%, 36.0 kHz
     - 77.0%, 33.7 kHz
     - 81.4%, 42.3 kHz
   * - Filter THD, 600 mVpp, 5 kHz
     - schematic OTA
     - -76.54 dB
     - -68.52 dB
     - -73.42 dB
   * - Filter THD, 600 mVpp, 5 kHz
     - model
     - -77.82 dB
     - -68.92 dB
     - -73.66 dB
   * - THD error at 5 kHz (limit 3 dB)
     - model against schematic OTA
     - 1.28 dB
     - 0.40 dB
     - 0.23 dB
   * - Filter THD, 600 mVpp, 50 kHz
     - schematic OTA
     - -53.48 dB
     - -49.10 dB
     - -57.19 dB
   * - Filter THD, 600 mVpp, 50 kHz
     - model
     - -54.59 dB
     - -49.65 dB
     - -57.36 dB
   * - THD error at 50 kHz (limit 3 dB)
     - model against schematic OTA
     - 1.11 dB
     - 0.55 dB
     - 0.17 dB
   * - Run time of the bench
     -
     - 3.4 min
     - 5.1 min
     - 4.1 min

The Gm here is that of idiff, twice the datasheet's, which counts half the
difference of the output currents. The schematic OTA has no second
harmonic, so ke is zero at every corner. The lag takes 43% of the Gm at
+300 mV at tt, behind two stages whose pole runs from 3.4 MHz at +50 mV to
4.3 MHz at +350 mV in the log.

Least squares alone, in the runs of the same command before the fit was
reweighted, left a fit residual of 0.0234%, 0.0241% and 0.0254% and a THD
error of 1.35, 0.42 and 0.24 dB at 5 kHz and 1.14, 0.57 and 0.20 dB at
50 kHz.

At 5 kHz the model's third harmonic is -78.9, -69.5 and -74.1 dB at tt,
ss_cold and ff_hot against -77.3, -69.3 and -73.8 dB for the transistors,
and its fifth -87.0, -78.2 and -88.1 dB against -87.3, -76.6 and -89.9 dB.
At ss_cold the third harmonic comes from the common mode of node B, which
Gm1 takes as its input common mode: the loop weakens at each peak of the
output swing, and the common mode falls 7.9 mV on average and swings 9 mV
at the second harmonic (see the note on the model THD at ss_cold after the
boost redesign). Before the loop carried the output swing and its slow
path, the same command gave an error of 0.04, 5.73 and 0.47 dB at tt,
ss_cold and ff_hot at 5 kHz, and 3.04, 3.25 and 0.64 dB at 50 kHz.

At 50 kHz the model's third harmonic is -55.3, -50.8 and -58.7 dB against
-54.2, -50.1 and -58.8 dB. The redesigned boost path moved the lag that
drove the common-mode pulses of the first cut from tens of kHz to some MHz,
and the common mode that is left at 50 kHz follows the loop's slow path,
which at 100 kHz keeps 18 uS of its 48 uS at ss_cold. The note on the model
THD at 50 kHz gives the first cut's figures.

The simulations of a run took 29 to 104 s for the sweeps, 39 to 54 s for
the transistor filter at 5 kHz and 69 to 89 s at 50 kHz, and 22 to 35 s
for the model filter at each tone, with other simulations on the machine.
The sweeps of the output swing and of the loop added six DC sweeps of
29 points and one AC analysis to the deck, and the reweighted fit about
half a second a corner.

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
OTA's fitted curve, which the fault misses. On the schematic of the
redesigned boost path, ``signoff sim signoff/gigquad.toml model_fit --corner
tt --schematic --samples 0`` in a copy with the patch gave -30.37 dB and a
fit residual of 0.0210%, and the checks of the lag and of the common-mode
loop passed within 0.002% at every OTA.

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
minutes and gave the tables below from the model filter fitted at tt to the
first cut's extracted OTA, with no point failed. The curves were not rerun
on the redesigned boost path. The transistor column comes from the extracted filter with the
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
