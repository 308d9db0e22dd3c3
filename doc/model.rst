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
within 0.003% at every corner, and on the drawn OTA of the revised adaptive
bias within 0.001% and 0.003% (the results below).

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
which holds the clock in its deck too. On the drawn OTA of the revised
adaptive bias the model bench's transistor filter gives -75.55, -73.99 and
-73.19 dB at 5 kHz and -51.65, -49.56 and -52.99 dB at 50 kHz, and the
``thd`` and ``thd_50k`` benches of ``make curves`` (``signoff sim
curves/gigquad.toml thd thd_20k thd_50k thd_100k thd_200k --corner CORNER
--samples 0 -j 1``, extracted OTA) the same to 0.01 dB.

Results
-------

Every figure below comes from one run of the model bench on the drawn OTA,
``signoff sim signoff/gigquad.toml model --corner tt,ss_cold,ff_hot -j 3
--out build/runs/model_extracted`` after ``make views``, on the revised
adaptive bias (sum mirror at L = 8 um, the whole sum returned to each
follower, the boost diode of five units, the fixed sink current moved into
the tails) and the OTA drawn again for it. The fit and the transistor THD
are of the extracted OTA in all four places, the model THD of the model
fitted to it in the same run. signoff labels the rows "on the schematic"
because the filter around the OTAs is one; the run's cells.spice holds the
OTA as extracted by the project.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss_cold
     - ff_hot
   * - Gm at zero input, Gm1 (Gm4)
     - fit of the extracted OTA
     - 30.24 (30.24) uS
     - 29.20 (29.22) uS
     - 31.48 (31.47) uS
   * - Current at +300 mV, Gm1
     - fit of the extracted OTA
     - 9.088 uA
     - 8.839 uA
     - 9.364 uA
   * - Fit residual, worst OTA (limit 0.03%)
     - fit of the extracted OTA
     - 0.00649%
     - 0.00415%
     - 0.00957%
   * - Fit residual, test mode of Gm3
     - fit of the extracted OTA
     - 0.149%
     - 0.310%
     - 0.0805%
   * - THD of the fitted curve, worst OTA (limit -40 dB)
     - fit of the extracted OTA
     - -55.19 dB
     - -54.64 dB
     - -51.29 dB
   * - Even charge ke, Gm1
     - AC of the extracted OTA
     - -1.07 fF/V
     - -1.01 fF/V
     - -1.18 fF/V
   * - Stages of the lag, Gm1
     - AC of the extracted OTA
     - 2
     - 1
     - 2
   * - Lagging share of the Gm at +300 mV, Gm1
     - AC of the extracted OTA
     - 10.00 uS
     - 10.31 uS
     - 11.53 uS
   * - Pole of each stage at +300 mV, Gm1
     - AC of the extracted OTA
     - 1889 kHz
     - 1178 kHz
     - 1606 kHz
   * - Spread of the transadmittance that the lag explains, Gm1
     - AC of the extracted OTA
     - 99.23%
     - 98.72%
     - 99.61%
   * - Common-mode loop at zero swing, Gm1
     - sweeps of the extracted OTA
     - 49.82 uS
     - 47.50 uS
     - 50.21 uS
   * - Change of the loop at 300 mV of output swing, Gm1
     - sweeps of the extracted OTA
     - -35.9%
     - -38.2%
     - -35.4%
   * - Slow share of the loop and its pole, Gm1
     - AC of the extracted OTA
     - 83.1%, 32.6 kHz
     - 79.6%, 31.1 kHz
     - 85.7%, 37.8 kHz
   * - Filter THD, 600 mVpp, 5 kHz
     - extracted OTA
     - -75.55 dB
     - -73.99 dB
     - -73.19 dB
   * - Filter THD, 600 mVpp, 5 kHz
     - model
     - -76.27 dB
     - -74.77 dB
     - -72.89 dB
   * - THD error at 5 kHz (limit 3 dB)
     - model against extracted OTA
     - 0.72 dB
     - 0.78 dB
     - 0.30 dB
   * - Filter THD, 600 mVpp, 50 kHz
     - extracted OTA
     - -51.65 dB
     - -49.56 dB
     - -52.99 dB
   * - Filter THD, 600 mVpp, 50 kHz
     - model
     - -50.88 dB
     - -48.71 dB
     - -50.99 dB
   * - THD error at 50 kHz (limit 3 dB)
     - model against extracted OTA
     - 0.76 dB
     - 0.85 dB
     - 2.00 dB
   * - Run time of the bench
     -
     - 4.7 min
     - 4.6 min
     - 3.5 min

The rows model_thd, model_thd_50k and model_fit_residual are met at every
corner, and the curve's THD (the figure of the row model_ota_thd, which the
``model_fit`` bench judges) lies at most -51.29 dB against -40 dB. The
model's checks held the transadmittance within 0.001% of the fit at
+/-300 mV and the common-mode loop within 0.003% at every OTA and corner. No
change of the model or the fit was needed for the drawn OTA.

The OTA was then drawn once more, with the trunks of its internal nets
among the rows (see the note on the common-mode margin lost to trunks
outside the rows), which lowered the wiring on the boost path. The sign-off
run on that drawing (``signoff run signoff/gigquad.toml``) gives -75.50,
-74.13 and -73.06 dB for the extracted OTA and -76.17, -74.87 and
-72.79 dB for the model at 5 kHz, an error of 0.67, 0.74 and 0.27 dB at
tt, ss_cold and ff_hot, and -52.51, -50.23 and -54.02 dB against -51.79,
-49.90 and -52.09 dB at 50 kHz, an error of 0.72, 0.33 and 1.93 dB. Its
fit residual is 0.0065%, 0.0042% and 0.0096% and the curve's THD
-55.19, -54.64 and -51.29 dB.

The boost sinks were then removed and the OTA drawn again (see the note on
the second harmonic across mismatch at ss_cold). The sign-off run on that
drawing gives -74.04, -73.24 and -73.53 dB for the extracted OTA and -74.05,
-73.80 and -73.20 dB for the model at 5 kHz, an error of 0.02, 0.56 and
0.33 dB at tt, ss_cold and ff_hot, and -54.52, -52.66 and -54.35 dB against
-55.12, -52.45 and -53.86 dB at 50 kHz, an error of 0.60, 0.21 and 0.49 dB.
Its fit residual is 0.0068%, 0.0044% and 0.0102%, the curve's THD -55.84,
-54.57 and -51.79 dB, ke of Gm1 -0.06, -0.05 and -0.07 fF/V, and the pole of
the lag at +300 mV 2.5, 1.6 and 2.1 MHz with two, one and two stages. No
change of the model or the fit was needed. The rest of this section is of
the first drawing.

The Gm here is that of idiff, twice the datasheet's, which counts half the
difference of the output currents. The drawn OTA's halves now mirror each
other, and ke is about -1 fF/V at every corner against -307 fF/V at tt on
the first cut's extraction (see the note on the second harmonic of the
drawn OTA in the model), so the filter's second harmonic at 5 kHz lies at
-120.0, -118.8 and -120.9 dB for the extracted OTA. The lag takes 34% of
the Gm at +300 mV at tt (10.00 of 29.19 uS), behind two stages whose pole
runs from 1.41 MHz at +50 mV to 1.98 MHz at +350 mV in the log. At
ss_cold one stage at 1.18 MHz fits the response better than two. The
revised adaptive bias lowered the pole, and the extraction lowers it
further: at +300 mV it lies at 4.2, 4.6 and 3.9 MHz on the previous
revision's schematic, at 2.7, 3.3 and 2.4 MHz on the revised schematic (two
stages at every corner), and at 1.9, 1.2 and 1.6 MHz on the extracted OTA.

At 5 kHz the model's third harmonic is -78.8, -80.1 and -73.2 dB at tt,
ss_cold and ff_hot against -77.5, -78.6 and -73.5 dB for the extracted OTA,
and its fifth -79.8, -76.4 and -84.4 dB against -80.0, -76.0 and -85.2 dB.
At 50 kHz the third harmonic is -51.7, -50.0 and -51.3 dB against -53.0,
-51.2 and -53.9 dB, and the fifth -58.7, -54.7 and -64.0 dB against -57.7,
-54.7 and -61.1 dB. The model overstates the third harmonic at 50 kHz at
every corner, most at ff_hot, where it leaves 1.0 dB of the row's 3 dB.
The revised adaptive bias brought that error, not the extraction: its
schematic gives 1.88 dB at ff_hot at 50 kHz (-54.6 against -57.0 dB in the
third harmonic), where the previous revision's gave 0.17 dB. These harmonics are measured with ``measure::thd`` on the run's
filter tables (filter_transistor.txt, filter_model.txt and their _50k
copies), over the same windows as the bench.

The simulations of a run took 34 to 108 s for the sweeps, 47 to 50 s for
the transistor filter at 5 kHz and 69 to 79 s at 50 kHz, and 18 to 27 s for
the model filter at each tone, three corners side by side on three cores.

The revised adaptive bias's schematic, the same model bench with the OTA's
transistor netlist (``signoff sim signoff/gigquad.toml model --schematic
--corner tt,ss_cold,ff_hot -j 3 --out build/runs/model_schematic``, the
command of ``make schematic_model`` with another folder), gives a fit
residual of 0.00648%, 0.00415% and 0.00956%, the transistor filter at
-75.38, -74.51 and -72.82 dB at 5 kHz and -54.36, -51.58 and -56.04 dB at
50 kHz, and a THD error of 0.54, 0.67 and 0.24 dB at 5 kHz and 0.72, 0.38
and 1.88 dB at 50 kHz at tt, ss_cold and ff_hot. Its DC fit is nearly the
extracted OTA's (Gm1 30.234 against 30.237 uS at tt), and ke is zero. The
extraction costs the transistor filter 2.0 to 3.1 dB at 50 kHz and moves it
by less than 0.6 dB either way at 5 kHz.

The previous revision's schematic (``signoff sim signoff/gigquad.toml model
--corner CORNER --schematic --samples 0``, before the adaptive bias was
resized) gave a fit residual of 0.0174%, 0.0195% and 0.0169% and a THD
error of 1.28, 0.40 and 0.23 dB at 5 kHz and 1.11, 0.55 and 0.17 dB at
50 kHz at tt, ss_cold and ff_hot, with the transistor filter at -76.54,
-68.52 and -73.42 dB at 5 kHz and -53.48, -49.10 and -57.19 dB at 50 kHz.
There the third harmonic at ss_cold came from the common mode of node B,
which Gm1 takes as its input common mode: the loop weakens at each peak of
the output swing (see the note on the model THD at ss_cold after the boost
redesign). Least squares alone, before the fit was reweighted, left a fit
residual of 0.0234%, 0.0241% and 0.0254% on that schematic.

Planted fault
-------------

tests/faults/sense_device_width.patch halves the width of the sense device
M5 of the adaptive bias in its schematic, from which the layout script
takes its sizes. The patch applies unchanged to the revised adaptive bias.
In a scratch worktree of the project with the patch, ``make views`` and
``signoff sim signoff/gigquad.toml model_fit --corner tt,ss_cold,ff_hot -j 3
--out build/runs/fault_model_fit`` gave, on the extracted OTA, whose
extraction then holds one sense device of w=0.6 l=8 beside its twin of
w=1.2:

.. list-table::
   :header-rows: 1

   * - Figure, extracted OTA
     - tt
     - ss_cold
     - ff_hot
   * - THD of the fitted curve, worst OTA, with the fault (limit -40 dB)
     - -34.37 dB
     - -35.45 dB
     - -33.31 dB
   * - The same without the fault (the model bench above)
     - -55.19 dB
     - -54.64 dB
     - -51.29 dB
   * - Fit residual, worst OTA, with the fault
     - 0.0121%
     - 0.0116%
     - 0.0133%
   * - Even charge ke of Gm1, with the fault
     - 164.8 fF/V
     - 47.8 fF/V
     - 317.9 fF/V

The fault misses the row model_ota_thd, the specification's THD limit of
-40 dB applied to each OTA's fitted curve, at every corner, by 4.55 dB at
the closest, as its fault entry requires. The checks of the lag and of the
common-mode loop passed within 0.001% and 0.003% at every OTA. On the
first cut's extracted OTA the same fault gave -30.72 dB at tt, and on the
schematic of the previous revision -30.37 dB.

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
themselves, since the lag is fitted in the same run. The same target runs
the transistor filter with the extracted OTA, the clock held, through the
``thd``, ``thd_20k``, ``thd_50k``, ``thd_100k`` and ``thd_200k`` benches
(``signoff sim curves/gigquad.toml thd thd_20k thd_50k thd_100k thd_200k
--corner CORNER --samples 0 -j 1``), and scripts/curve_points.tcl collects
their THD into build/curves/CORNER_transistor.txt.

``make -j 8 curves`` on the present drawing of the OTA, without boost sinks,
gave the tables below, with no point failed. The model is
fitted to the extracted OTA at each corner, and its fit and its points at 5
and 50 kHz are those of the sign-off run's model bench to 0.01 dB, as are
the transistor filter's points. The runs lie in build/curves/runs/CORNER
(model) and build/curves/runs/transistor_CORNER.

.. list-table::
   :header-rows: 1

   * - Frequency at 600 mVpp
     - Model, tt
     - Extracted OTA, tt
     - Model, ss_cold
     - Extracted OTA, ss_cold
     - Model, ff_hot
     - Extracted OTA, ff_hot
   * - 1 kHz
     - -74.67 dB
     -
     - -76.43 dB
     -
     - -73.43 dB
     -
   * - 2 kHz
     - -74.59 dB
     -
     - -76.01 dB
     -
     - -73.40 dB
     -
   * - 5 kHz
     - -74.05 dB
     - -74.04 dB
     - -73.80 dB
     - -73.24 dB
     - -73.20 dB
     - -73.53 dB
   * - 10 kHz
     - -72.34 dB
     -
     - -69.76 dB
     -
     - -72.24 dB
     -
   * - 20 kHz
     - -67.55 dB
     - -67.15 dB
     - -63.63 dB
     - -63.02 dB
     - -67.67 dB
     - -68.64 dB
   * - 50 kHz
     - -55.11 dB
     - -54.52 dB
     - -52.44 dB
     - -52.66 dB
     - -53.85 dB
     - -54.35 dB
   * - 100 kHz
     - -42.97 dB
     - -41.09 dB
     - -42.56 dB
     - -41.99 dB
     - -41.04 dB
     - -40.12 dB
   * - 200 kHz
     - -32.06 dB
     - -30.04 dB
     - -34.55 dB
     - -33.25 dB
     - -29.48 dB
     - -27.12 dB

.. list-table::
   :header-rows: 1

   * - Amplitude at 5 kHz
     - Model, tt
     - Model, ss_cold
     - Model, ff_hot
   * - 100 mVpp
     - -102.34 dB
     - -95.38 dB
     - -110.22 dB
   * - 200 mVpp
     - -91.06 dB
     - -84.39 dB
     - -98.74 dB
   * - 300 mVpp
     - -85.35 dB
     - -79.15 dB
     - -91.73 dB
   * - 400 mVpp
     - -82.12 dB
     - -76.72 dB
     - -85.64 dB
   * - 500 mVpp
     - -79.13 dB
     - -75.80 dB
     - -79.44 dB
   * - 600 mVpp
     - -74.05 dB
     - -73.80 dB
     - -73.20 dB
   * - 700 mVpp
     - -68.54 dB
     - -69.09 dB
     - -67.88 dB
   * - 800 mVpp
     - -66.80 dB
     - -66.24 dB
     - -66.85 dB
   * - 900 mVpp
     - -66.01 dB
     - -64.77 dB
     - -66.61 dB

Up to 50 kHz the model follows the extracted filter within 0.6 dB at every
corner, except at ff_hot and 20 kHz, where it gives -67.67 dB against
-68.64 dB. Above 50 kHz the model understates the THD, by 1.9, 0.6 and
0.9 dB at 100 kHz and 2.0, 1.3 and 2.4 dB at 200 kHz at tt, ss_cold and
ff_hot. The rows hold
the model to 3 dB at 5 and 50 kHz only. The transistor points are measured
over the last two of five periods and the model's after 200 us; the model's
tables measured over the transistor's window differ by at most 0.01 dB, so
the gap is not one of settling. The extracted filter meets the stretch
row thd_100k's -40 dB at every corner.
