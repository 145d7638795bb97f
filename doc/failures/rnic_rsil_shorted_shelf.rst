RNIC shelf with rsil shorted
============================

With Cc2 at 1.01 pF the rnic block bench met every margin with rsil in place (ff_1v32_m40C fast:
73.9 degrees of phase margin, 66.5 degrees of shelf margin), but with rsil shorted it read a
gain margin of 1.0 dB and a shelf margin of -74 degrees there. The loop gain rose again to -1 dB
near 100 MHz while the phase passed -200 degrees. Without rsil the 20 pF load sits directly on
out, and stage 3 (about 4 mS at 150 uA) is too weak for it at an f_u of 31 MHz, so the pole pair
of n2 and out was barely damped.

Cc1 at 3.46 pF with Cc2 at 1.54 pF made it worse (4.2 dB of gain margin), and four times the
current in the gate path of the output PMOS made the loop unstable. A 1.35 pF capacitor from pg
to vdd, which removes that path at these frequencies, left 3.7 dB, so the path is not the cause.
Cc2 damps the pair: at 2.0 pF the case read 62.2 and 49.5 degrees, and at 2.52 pF 61.2 degrees
of phase margin, 51.4 degrees of shelf margin and 9.7 dB of gain margin. Cc2 is now 2.52 pF. It
lowers f_u at tt_1v2_27C fast from 20.8 to 15.9 MHz. With the longer output NMOS of the final
sizing the case reads 61.7 degrees of phase margin, 50.1 degrees of shelf margin and 7.8 dB of
gain margin.

The later gain work (RNIC DC loop gain at 0.2 V) lifted n1 and lengthened the stage 2 load, which
raised the loop gain near 90 MHz with rsil shorted. Cc2 went to 4.5 pF to hold the shelf margin.
In the whole port's loop bench with rsil shorted at ff_1v32_m40C fast the case now reads 56.9
degrees of phase margin, 48.7 degrees of shelf margin and 10.1 dB of gain margin.
