Second DC solution of the boost's lag
=====================================

The first model with the boost's lag took each stage's pole as the fitted
second-order polynomial of its own state, pole0 + pole1 x + pole2 x^2, with
pole2 negative. In the model filter at tt and 50 kHz (the ``model`` bench's
decks with hand-fitted parameters), the operating point put the lag state of
Gm2 at 2.02, where that polynomial falls to zero. A stage whose rate is zero
holds any state, so the state equation pole (square - x) = 0 had a second
solution beside x = square. From there the state ran away and the transient
stopped at 9.46 us with a time step too small.

Each stage now takes its pole at its state bounded to 0 to 1, the range of
the squared input over the fitted range, and the fit refuses a pole
polynomial that is not positive over that range, falling back to a lower
order. The state then has the one solution x = square at DC, and the same
filter ran its 100 us.
