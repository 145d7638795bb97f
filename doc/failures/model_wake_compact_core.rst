Model fit on the compact core
=============================

With the compact floorplan of the core, the first model (one real second pole) stopped at
ss_3v0_m40C and ss_3v0_85C with "no time constant meets 121.8 ns in 20 runs" (895.7 ns at
ss_3v0_85C), so
model_agreement and model_slew_fast had no figure at those corners. The other three corners
read 2.28 to 5.09% and 14.5 to 15.0 V/us (``signoff run signoff/daymux.toml --only spec``).

The fit searches the bias state's wake time constant until the model's wake meets the
transistors'. At ss_3v0_m40C in fast mode that model's wake did not fall below 143 ns however
short the time constant, while the transistors wake in 122 ns. The closed-loop fit of the
compact core put p2 at its ceiling (100 GHz), where the first floorplan gave 498 MHz, so the
windup bound started at 33 uV, and the windup search settled on 0.2 mV in place of 71 mV. The
model then matched the 0.3 to 1.5 V rise but slewed into the wake too slowly.

The cause is the smaller x. The runs below are the model bench at ss_3v0_m40C
(``signoff sim signoff/daymux.toml model --corner ss_3v0_m40C``).

.. list-table::
   :header-rows: 1

   * - Core
     - x wiring
     - Result
   * - first floorplan with the x clamp of the slow step note
     - 33 fF
     - 5.22%
   * - compact floorplan, mirror in 8 um fingers
     - 24.6 fF
     - stops, 124.7 ns not met
   * - compact floorplan, mirror in 16 um fingers (kept)
     - 17.2 fF
     - stops, 121.9 ns not met
   * - the kept floorplan with 16 fF more on x, from the wire load in cells/daymux.spice, as a test only
     - 33 fF
     - 6.01%

Adding capacitance to x only to suit the fit would undo the floorplan's purpose, so the core was
kept and the fit was changed instead.

With the model that carries the pole pair and the zero (see the note on the model of the slow
step), the wake fit no longer stops at the ss corners, but the fast 0.6 to 1.1 V step missed the
agreement row at ss_3v0_85C: 58.7 ns on the model against 45.2 ns on the transistors (30.0%). The
compact core arrives at the new level with 0.85% overshoot and is back within 0.1% about 7 ns
later, while the model's overshoot decays with its dominant time constant, near 11 ns. Run alone
with every other parameter kept, the windup bound gave no rise faster than 58.9 ns (0.03 to
0.30 V in steps, best at 0.117 V), so it was the loop-gain fit that had to change. The band of
loop gain over which f_u, p2, q2 and z1 are fitted was widened downwards, each time with the
model bench at the corners named:

.. list-table::
   :header-rows: 1

   * - Band of loop gain
     - Result
   * - 0.3 to 10
     - 30.0% at ss_3v0_85C, met elsewhere
   * - 0.1 to 10
     - 6.2% at ss_3v0_85C and 5.9% at ss_3v0_m40C, but z1 at its bound at tt_3v3_27C,
       ff_3v6_m40C and ff_3v6_85C, so the bench stops there
   * - 0.15 to 10
     - met at four corners, z1 at its bound at ff_3v6_85C
   * - 0.2 to 10 (kept)
     - met at all five corners, 2.4 to 9.8% (worst ss_3v0_85C), slow step 1.7 to 2.4%, the loop
       gain fitted within 0.47 to 1.04% rms

From 0.2 the fit reads the loop gain about half as far again above f_u, toward the poles and zeros near
100 MHz that shape the closed loop's transients, and the pair it finds is higher and
better damped. The planted fault fast_leg_on_fastb_model is still caught at every corner with
the band of 0.2 (1.44 to 1.56 V/us against 5). The sign-off run's figures are in the README.
