Model fit under the planted bias fault
======================================

With the fast leg's switch on fastb, fast mode runs on the slow bias, and the model bench
stopped at tt_3v3_27C before printing any figure. The wake search had tried a time constant at
which the model's pad did not settle before EN fell, and the settling measurement refused the
record. A bench that stops catches the fault only by accident, since the row is then unmeasured
rather than missed.

A trial of the wake, power-down or windup search whose pad does not settle in its record now
counts as too slow, and the search goes on. Under the fault the bench ran through and the row
on the fitted fast slew rate was missed with 1.49 V/us against its bound of 5 V/us.
