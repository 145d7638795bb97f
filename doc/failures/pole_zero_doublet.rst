Pole-zero fit at a doublet
==========================

The first full run with the datasheet in ``make test`` stopped at ``make datasheet``: at
ff_3v6_85C in fast mode the fit of two zeros and three poles to the loop gain had no zero in the
left half-plane, and the datasheet refused the record. Every other corner gave a zero between
47 and 57 MHz.

At that corner the split-length zero and the second pole nearly cancel (25.3 and 25.8 MHz). The
fit read the loop gain down to -30 dB, up to about 400 MHz, where the phase keeps falling past the
third pole. To follow that stretch it dropped the doublet and spent its zeros on the far end
(790 MHz and 34 GHz, both in the right half-plane).

The fit now reads the loop gain down to -20 dB (up to 140 to 180 MHz in fast mode and 31 to
35 MHz in slow mode). Every corner then keeps the doublet, within 0.41 dB and 1.7 degrees. A zero
beyond the fitted band, or one lost in a closer doublet, is reported as not resolved rather than
stopping the datasheet, since a pole and a zero that cancel are a property of the loop and not a
failed measurement.
