Slow-mode pole pair near 30 MHz
===============================

With the pair at W/L 33 (50 um by 1.5 um) and Cc at 2.4 pF, the slow-mode loop gain crossed
0 dB near 9 MHz and then stayed within 2 to 4 dB of it up to 25 MHz while the phase fell to
10 degrees. The margin at the crossing read 96 degrees, but the least margin where the gain is
above -6 dB (shelf_pm_deg) read 39.8 degrees in the amplifier block bench at ff_3v6_m40C.

The cause is the pole pair that indirect compensation leaves above f_u. With k the share of the
Cc current that reaches x through M4A, and Cc' = k Cc, a small-signal model of the core gives

- a zero at gm4A / Cc',
- the pair at w0^2 = gm2 gm4A / (CL C1), with damping zeta = sqrt(CL C1 gm4A / gm2) / (2 Cc'),
- and w_u = gm1 / Cc',

so zeta (w0 / w_u) = gm4A / (2 gm1). In slow mode the pair and the mirror both run in weak
inversion at 5 uA a side, gm4A equals gm1, the zero sits on f_u and the pair cannot be both far
above f_u and damped. A larger Cc (48 um side) or a smaller M6 alone moved shelf_pm_deg by less
than 5 degrees.

Attempts, each in the amplifier block bench (``signoff sim benches/design.toml amp``) at
ff_3v6_m40C, ss_3v0_m40C and ss_3v0_85C, slow and fast, with the closed-loop bandwidth at
ss_3v0_85C fast:

.. list-table::
   :header-rows: 1

   * - Pair
     - Cc side
     - M6
     - Worst slow shelf_pm_deg
     - Fast bandwidth
   * - 50u / 1.5u
     - 40u
     - 64u
     - 39.8
     - 14.9 MHz
   * - 24u / 2u
     - 30u
     - 64u
     - 47.0
     - 19.1 MHz
   * - 12u / 3.5u
     - 22u
     - 64u
     - 32.5
     - 22.4 MHz
   * - 24u / 2u
     - 32u
     - 32u
     - 57.3
     - 15.7 MHz
   * - 24u / 2u
     - 34u
     - 32u
     - 62.6
     - 13.7 MHz

The fix is a pair of W/L 12 (24 um by 2 um, 48 um2 for offset), which stays out of weak
inversion in slow mode so gm4A is above gm1 there, with Cc at 1.73 pF (34 um side) and M6 at
40 um by 0.45 um (see the note on the slow-mode step overshoot for M6).
Two rows of our own configuration hold shelf_pm_deg at 45 degrees in both modes at every
corner with the extracted core. Going below W/L 12 with a smaller Cc lost
damping again, because zeta falls with 1 / Cc'.
