Model settling with the slew limit in the first stage
=====================================================

The first model had both slew limits in its first stage, as planned, and missed the model
agreement row at tt_3v3_27C by 16.5% (limit 15%). On the 0.6 to 1.1 V step in fast mode the
model rose in 69.5 ns against 59.7 ns on the transistors and fell in 54.0 ns against 59.9 ns.

There were two causes.

- The fall was too fast because the closed-loop fit ran up to where the response had fallen to
  0.2. The loop gain has complex poles above 100 MHz that one second pole cannot follow, so the
  fit gave up the unity crossing for the high-frequency points and put the gain-bandwidth at
  20.7 MHz against 19.3 MHz read around the crossing.
- The rise was too slow because a slew-limited first stage leaves its limit about
  SR / (2 pi f_u), near 0.1 V, before the final value and then settles exponentially from there.
  The transistors slew at the full rate up to the final value. In a rising step the output
  source's current into the load sets the rate, and x sits at its rail while the pair is
  steered, so the pad overshoots by 2.6% and recovers quickly.

The fix follows the circuit. The loop gain (T / (1 - T)) is fitted where it lies between 0.3
and 10. The first stage is limited by its tail current into Cc, the falling rate, in both
directions. The output stage's rise is limited to the rising rate, and the first stage may lead
the output by at most a windup bound, which is fitted so that the model's rising edge of the
0.3 to 1.5 V step settles as the transistors' does. The same step then read 2.8% at
tt_3v3_27C, and at most 5.2% over the five corners.
