Slow-mode step overshoot after slewing
======================================

A 0.6 to 1.1 V step in slow mode overshot by 39 mV (7.8%) at ff_3v6_m40C and 7.1% at
ss_3v0_85C, even once the pole pair near 30 MHz was damped. The overshoot is a large-signal
effect. During the rising slew the output source charges the 21 pF at about 1.4 V/us, while the
pair is fully steered and x falls to 8 mV, so M6 is off for 300 ns. When the pad reaches the
input, x must climb back to the M6 gate voltage (0.66 V) from the pair's small imbalance
current, which takes about 30 ns, and the pad keeps rising for that time. Falling edges do not
overshoot, because M6 sinks far more than the source delivers.

Attempts, measured with the step bench at ff_3v6_m40C and ss_3v0_85C in slow mode:

.. list-table::
   :header-rows: 1

   * - Change
     - ff_3v6_m40C
     - ss_3v0_85C
   * - damped core only (pair 24u / 2u, Cc 32u, M6 32u)
     - 7.8%
     - 7.1%
   * - the same with the split mirror at 32 um a half
     - 6.0%
     - 5.0%
   * - damped core with a clamp on x (8u / 0.5u NMOS from on, gate on the ibias diode)
     - 6.0%
     - 4.5%
   * - Cc 34u, M6 32u and the clamp
     - 4.6%
     - 3.0%
   * - Cc 34u, M6 24u and the clamp
     - 3.9%
     - 4.4% (ss_3v0_m40C)
   * - Cc 34u, M6 40u by 0.45u and the clamp
     -
     - 4.95% (ss_3v0_m40C)

A narrower mirror takes less charge from x but lost 10 degrees of slow shelf margin, so it was
not kept. A wider clamp (40 um) was worse than 16 um, because its own gate capacitance loads x.
M6 at 24 um was not kept, because it leaves triode at 0.3 V output: the DC loop gain at 0.3 V
fell to 31.4 dB at ss_3v0_85C fast (41.8 dB at 32 um, 51.2 dB at 40 um by 0.45 um, 54.5 dB at
48 um with 5.2% of overshoot). The fix is the clamp in bias together with M6 at 40 um by
0.45 um. The clamp holds x one clamp threshold below the ibias diode level, so M6 restarts
from there rather than from vss. Its drain is on, which is at vss while powered down, so it
adds nothing to the powered-down current (6.0 nA at ff_3v6_85C in the sign-off run). A row of our
own configuration bounds the slow step's overshoot at 5% at every corner with the extracted core.

With the core extracted, x carries 33 fF more and the same step read 6.39% at ss_3v0_m40C,
so the row is missed. Three more attempts, on the extracted core at ss_3v0_m40C in slow mode,
changed only the clamp: 8u by 0.45u read 6.15%, 16u by 0.45u 6.20% and 4u by 0.45u 6.10%, which
is kept. At that corner the clamp holds x at 0.17 V, because the ibias diode sits at 0.90 V and
the clamp's threshold is near 0.7 V, while x rests at 0.76 V. A clamp level near 0.5 V would need
a replica of M6 and the clamp on a leg of its own, and the clamp must stay about 0.3 V below
the resting x, or its leakage into x adds millivolts of offset. That change was judged not worth
its risk to the offset for the part of the overshoot it would remove, so the row stands in the
pending list with its best figure.
