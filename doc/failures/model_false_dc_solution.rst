Second DC solution of the model filter
======================================

With the common-mode current of each swing written as the square of the
unclamped differential voltages, a DC sweep of the model filter at tt jumped
at -250 mV of input to a solution with node A near -21 V differential. The
squares grow without bound where the polynomial's linear continuation does,
so they pushed a common-mode current of hundreds of uA that held the wrong
state. The transient of the ``model`` bench had started from the right
operating point and did not show it.

Both squares now use the input and output differential voltages clamped to
the fitted range of +/-350 mV, as the output conductance already did. The
same DC sweep then stayed on the curve and gave a static THD of -71.97 dB
against -71.60 dB for the extracted OTAs.
