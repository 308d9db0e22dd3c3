Gm flatness is missed at ss_cold and ff_hot
===========================================

The target is an incremental Gm within 1% of its value at zero over +/-300 mV at every corner. The best result is 1.03% at tt, 11.9% at ss_cold (Gm falls with input) and 13.5% at ff_hot (Gm rises), from `signoff sim signoff/gigquad.toml ota --corner CORNER`. At ss_cold with the input common mode 50 mV low the figure is 12.7%, with no collapse.

For a weak-inversion pair with separate tails the exact condition for a flat Gm is a tail of T = iR coth(iR/T0), where iR is the resistor current and T0 the idle tail. That is 4.6 uA at the 4.5 uA peak, and simulation of the pair with ideal tails follows it within 0.5%. The small-signal rule T0/2 + sqrt(T0^2/4 + iR^2) ignores the change of the tail with the input and asks for 5.6 uA, which in the same simulation gives a Gm 28% high at 300 mV. Near full scale the low-side device carries only 0.1 uA, so the incremental Gm moves 1.3% for every 1% error in the boost current, and 1% flatness needs the boost right within about 0.8%.

Three sense stages were tried.

#. Two cross-coupled unbalanced pairs with resistive degeneration. Their summed small-device current saturates near 200 mV, and the best fit left 50% of error.
#. Sense devices referred to flipped followers. These fitted within about 1.3% with ideal bias but have no headroom at ff_hot (see the flipped follower note).
#. Sense devices referred to plain followers with the sense current returned by a mirror copy, which is the present circuit. It was tuned at tt to 1.03%.

The boost above the knee is set by the sense resistor, a kit poly resistor whose corner moves it by about 15%, and its onset by the weak-inversion current of the sense device. The required boost follows Gm, which moves only 4% across the corners because the resistor and the 2nUT/T0 term move in opposite directions. At ss_cold the resistor is high and the boost too small, and at ff_hot the reverse. A fix needs a boost whose slope follows Gm itself, for example a sense stage degenerated in the same ratio of resistor to 1/gm as the input pair, or a square-law sense device whose mobility falls with temperature as the required boost does. This was not tried.

After the redesign for bandwidth the OTA bench gives 1.23% at tt, 3.11% at ss_cold and 2.39% at ff_hot on the schematic (``signoff sim signoff/gigquad.toml ota --corner C --schematic --samples 0``), against 2.73%, 3.40% and 5.14% for the same bench on the schematic before. The followers now change their gate voltage with current, which adds a temperature term to the boost, and the length of the sense resistor was fitted for the three corners together.
