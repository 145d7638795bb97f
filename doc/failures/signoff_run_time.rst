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

With the 1.2 V port's configuration added, the next clean-clone run (on 1b1195d, 2026-12-26) took
51 minutes: 37 for ``signoff/daymux.toml`` (its rows 2119 s, its faults 86 s) and 11 for
``signoff/daymux12.toml`` (rows 577 s, fault 104 s), the last 17 minutes of it beside other
simulations on the machine. Summed over the runs, the rows of daymux.toml took 15029 s of
simulator time: 5860 s the offset runs, 4234 s the model fits, 1834 s the port, 1296 s the wake
and 794 s the step benches. Each model fit spent most of its time in its channel changes and
steps on the transistors.

Most of that time was spent in time steps that the benches forced and did not need. A
transient's longest step defaults to its print step, so the step bench (0.5 ns over 4 us), the
wake bench (1 ns over 11 us) and the model's channel changes (0.5 ns over up to 9.6 us) took a
point every print step through long settled stretches. Each now gives a longest step of its own,
measured alone against the old one on one run: the step bench 2 ns (81 s to 24 s at tt_3v3_27C
fast; rise and fall within 1 ns), the wake bench 10 ns (133 s to 40 s at ss_3v0_m40C slow; wake
within 0.3%), the model's channel deck 2 ns (259 s to 163 s at ss_3v0_85C fast; every change
within 0.8 ns) and its wake deck 10 ns (34 s to 24 s; wake and power-down times within 0.2%).
These two hold for the fit's runs on the transistors only. The model's runs take a second or
two and keep 0.5 and 2 ns: on the model's smooth wake at 1.5 V a 10 ns step moved the 1 mV
crossing from 0.1359 to 0.1317 us (ss_3v0_85C fast), where the transistors' moved by 0.1%.
The 1.2 V port's step and wake benches take the same steps (its step at tt_1v2_27C reads 152.8
and 138.2 ns, as before). The offset benches of both ports take the operating point directly (see the
note on the operating point at -40 C).

Three more attempts were measured and not kept. A 5 ns step on the model's channel deck moved
some settling times by 5 ns, since the sparser points missed ringing outside the 0.1% band. A
50 ns longest step on the port bench saved only 8% (268 s to 247 s at ss_3v0_m40C), as its time
goes into the 22 control events, about 700 points each. In the 1.2 V port, where the direct
Newton iteration failed at every operating point seen and gmin stepping after it at a third to
two thirds of them, going straight to source
stepping (``gminsteps=0``) made the rejection bench three times as fast at tt_1v2_27C, but
source stepping then failed in 9 of 60 offset samples, and the loop bench at ff_1v32_m40C slow
gave no operating point at all.

The next clean-clone run (on 55b8ec2, 2026-12-26) took 34 minutes and passed, with the machine
otherwise idle but for six test runs of about two minutes during the rows of daymux12.toml: 22.6 minutes for the rows of daymux.toml, whose simulator time fell to 9425 s, and 6.5
for those of daymux12.toml (3017 s). Two things kept it above 30. The sign-off starts its
command benches only after it has started every run of its decks, whatever the order of the
configuration, so listing the model bench first had not moved it: the five model fits began
at 700 s and ran alone from about 930 s to 1347 s, one run at a time each, on five of the eight
cores. And the tests (80 s) ran before anything else. The fit now starts all of its runs on
the transistors at once and runs them two at a time while it goes on with the model's runs, in
the order it uses them (at ss_3v0_85C alone on the machine: 205 s, every figure equal to that run's),
and the tests run beside the drawing and the sign-off.

The clean-clone run on 9fd985b (2026-12-26, the machine otherwise idle) took 29.0 minutes and
passed. The rows of daymux12.toml took 449 s beside the tests (141 s) and the four blocks'
configurations; its fault then took 238 s beside the rows of daymux.toml, which took 1179 s,
and daymux.toml's faults 86 s. That is under the 30 minutes aimed at, by one minute.
A second clean-clone run, on 764b330 with the figures of the first in the documents, took 28.2
minutes and passed as well (daymux12.toml's rows 392 s, its fault 195 s; daymux.toml's rows
1177 s, its faults 94 s).
A third, on 1a96fc3 after a review of the change (the fit's step decks through the bench's one
launch path, each load's fixture written once), took 26.3 minutes and passed, with every
figure of the datasheet as before (daymux12.toml's rows 379 s, its fault 175 s; daymux.toml's
rows 1090 s, its faults 86 s).
