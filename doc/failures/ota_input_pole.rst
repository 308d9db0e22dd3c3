Long input pair lowered the Gm pole
===================================

An input pair of W = 80 um and L = 2 um raised the output resistance seen at the fold node, but its capacitance put the Gm phase lag at 2.7 deg at 1 MHz, an equivalent pole near 21 MHz against the 50 MHz that Q needs. W = 40 um and L = 1 um moves the pole to 68 MHz at tt. The shorter device lowers the fold resistance again, which the boost tuning absorbs at tt.
