Sign-off run time
=================

CI took 37 minutes on 8 cores, above the 30 aimed at, before the 1.2 V port added a configuration
of its own. A clean-clone run on 2026-12-26, on a machine shared with other simulations, showed
where the time went in ``signoff run signoff/daymux.toml``:

- The 300 offset runs (five corners, two modes, 30 samples) each simulated 12 us, and together
  took the most simulator time of any bench.
- The sign-off starts runs in the order of the configuration, so the five model fits, the longest
  runs, started last and ran on while the other cores stood idle.
- The fault fast_leg_on_fastb_model reran the whole model bench at every corner, two corners at a
  time, after the rows had finished. The faults group took 2101 s against 1923 s for all the
  rows.

We made three changes, none of which moves a row's figure. The offset bench stops at 5 us and
reads the pad from 4 to 5 us, three microseconds after the slowest wake. The model bench is listed
first. The row model_slew_fast reads a bench of its own, model_slew, which runs only the fit's
measurement of the fast slew rate (``model/fit.py --slew``), so the fault reruns about 30 s of
simulation at each corner instead of the whole fit. At ss_3v0_85C the new bench reads 14.05 V/us,
the figure the whole fit gave.
