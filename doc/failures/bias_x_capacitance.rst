x in the drawn bias block
=========================

The first drawing of bias took x on a Metal2 strap from the block's left edge over the pull-down,
the pair's park switches and the r park switches to XPX and XCL, beside the g strap and the onb
gate track. Its extraction put 3.1 fF of wiring on x (1.1 fF to onb, 0.8 fF to g). With every
block extracted, the clean-clone run of ``make test`` then missed the locked row model_agreement
at ss_3v0_85C: 16.7% against 15%, where the run with the schematic blocks read 10.2%.

The fast rising step at ss_3v0_85C was the cause, not the model. During the slew x sits near
ground with M6 off, and when the pad arrives x must charge back to about 0.91 V before M6 takes
the current of M7. A few fF more on x delay that by a fraction of a nanosecond, which adds a
couple of millivolts of overshoot, and the 0.1% band of the 0.5 V step is only 0.5 mV wide. The
step bench (``signoff sim`` with one block extracted at a time, ss_3v0_85C, fast) gave:

.. list-table::
   :header-rows: 1

   * - blocks extracted
     - rise to 0.1%
     - overshoot
   * - core and mux4, or core and padnet
     - 45.2 ns
     - 0.85%
   * - core and bias (x strap along the row)
     - 52.2 ns
     - 1.23%
   * - core only, with the estimated route on x raised from 3 to 6 fF
     - about 52 ns
     - 1.22%

The model, fitted on the 0.3 to 1.5 V rise, settles the 0.5 V step in 61.1 ns, so its error grew
from 10.2 to 16.7%.

x now ends on a Metal3 landing over a short strap above XPX and XCL, and the route from the core
comes down onto it from above, so inside the block x runs beside no other net. Its wiring in the
block fell to 0.6 fF. With every block extracted, the step bench reads 45.4 ns and 0.87%, and the
model bench at ss_3v0_85C reads 10.5% (``signoff sim signoff/daymux.toml model --corner
ss_3v0_85C``).

The case shows how little margin this row has at ss_3v0_85C: the fast step's settling time there
moves by about 2 ns for each fF on x. The datasheet gives the fast overshoot at every corner.
