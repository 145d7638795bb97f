Model's wake fit on the compact core
====================================

With the compact floorplan of the core, the model bench stops at ss_3v0_m40C and ss_3v0_85C
with "no time constant meets 121.8 ns in 20 runs" (895.7 ns at ss_3v0_85C), so
model_agreement and model_slew_fast have no figure at those corners. The other three corners
read 2.28 to 5.09% and 14.5 to 15.0 V/us (``signoff run signoff/daymux.toml --only spec``).

The fit searches the bias state's wake time constant until the model's wake meets the
transistors'. At ss_3v0_m40C in fast mode the model's wake does not fall below 143 ns however
short the time constant, while the transistors wake in 122 ns. The closed-loop fit of the
compact core puts p2 at its ceiling (100 GHz), where the first floorplan gave 498 MHz, so the
windup bound starts at 33 uV, and the windup search settles on 0.2 mV in place of 71 mV. The
model then matches the 0.3 to 1.5 V rise but slews into the wake too slowly.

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

Adding capacitance to x only to suit the fit would undo the floorplan's purpose, so the core is
kept and the two rows stand in the pending list. The fit needs a p2, or a windup bound, that
does not depend on a second pole being found within the loop bench's band.
