Model of the slow step
======================

The model had one real second pole and a lead-lag for the zero. The loop-gain fit found no zero
near the unity crossing in either mode and left z1 at its bound of 100 GHz, so the model had two
poles. On the 0.6 to 1.1 V step in slow mode at ss_3v0_85C, which its fit did not use, it fell
in 246 ns against 309 ns on the transistors (-20.3%) and rose in 486 ns against 443 ns (+9.6%).

The cause is the loop gain above f_u in slow mode. At ss_3v0_85C it crosses unity at 4.4 MHz,
and a left-half-plane zero at 13 MHz sits just below a complex pole pair at 17 MHz with a Q of
0.94. In the closed loop the zero leaves a shelf 4 to 6 dB down from 6 to 16 MHz, so the falling
edge settles on a tail that one real pole cannot follow, and the pair rings after the rising
edge has slewed.

The second stage is now a pole pair (p2 and q2), and the zero adds the output's slope over z1,
so both are in the loop as the fit finds them. The loop gain around its unity crossing is fitted
for f_u, p2, q2 and z1 within bounds, and a parameter that ends at a bound stops the bench. The
attempts were each run as the model bench at one corner
(``signoff sim signoff/daymux.toml model --corner CORNER -j 1 --out build/sim/model/...``).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Windup bound fitted to
     - Slow step, worst corner
     - Fast step, worst corner
   * - Pair and zero
     - settling time of the 0.3 to 1.5 V rise alone
     - 13.0% (ss_3v0_85C, ss only)
     - 10.8% (ss_3v0_85C, ss only)
   * - Pair and zero
     - settling time and overshoot, 0.1% of the step against 5% of the time
     - 2.19% (ff_3v6_m40C)
     - 12.4% (ss_3v0_m40C)
   * - Pair and zero
     - settling time and overshoot, 0.5% of the step against 5% of the time
     - 2.19% (ff_3v6_m40C)
     - 5.88% (ss_3v0_m40C)

In the first attempt the settling time alone was met at two windup bounds, one short of the
transistors' overshoot and one past it. The search took the one past it, and the model rose with
6.2% overshoot against 4.3% on the transistors. In fast mode its series of trials stepped over the
crossing, and it took the least time (89.5 ns against 102.4 ns). The overshoot now picks between
the bounds. Weighted heavily, it held the fast mode to an overshoot whose recovery is a few
nanoseconds later on the model than on the transistors, so the large rise settled 6 to 7% late.
At half a percent of the step against 5% of the settling time, the settling time leads and the
overshoot picks the side.

The third attempt meets both rows at every corner. The slow step agrees within 1.6 to 2.2% and
the fast step within 3.6 to 5.9%, against 1.3 to 5.2% for the fast step before. With the zero
taken out of the model fitted at tt_3v3_27C and nothing refitted, the slow step misses by 18.3%
and the fast step by 17.9%, so the zero carries part of the agreement.
