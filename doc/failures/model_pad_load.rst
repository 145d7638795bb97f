Model under another pad load
============================

The model's output was a stiff source ahead of rsil, so the tester's capacitance reached the
pad through rsil but never the model's loop. On the transistors the load sets the pole pair
above f_u and the rising slew. The design review ran the step row's deck with 30 pF in place of
20 pF at ss_3v0_85C: the model rose in 56.5 ns with no overshoot, the transistors in 97.3 ns with
2.46% (-42%), and -19.8% at ss_3v0_m40C.

The model now takes the tester's capacitance as the parameter cload. The output capacitance
besides the tester's (cout, 2.6 pF, the diagonal of fb and the pad in the nodal network less the
tester's 20 pF) is read from the operating point of the fit, and cfit is the fixture's own
capacitor. The rising slew goes as 1 / (cload + cout). In the equations of the pair, both the
natural frequency squared and the damping term go as 1 / (cload + cout), so p2 and q2 each scale
with the square root of (cfit + cout) / (cload + cout). The zero of the compensation stays
where it is fitted. At 20 pF every factor is one, so the fit and the rows at the fixture's load
are unchanged.

The first attempt took the load's effect from the nodal loop instead: the loop of the operating
point at 20 pF was refitted with the pair and the zero at 10 and 30 pF, and p2, q2 and z1 were
given power laws of the output capacitance between those two fits. In slow mode the refits
followed the equations (exponents 0.50 for p2 and 0.59 for q2 at ss_3v0_85C). In fast mode the
pair and the zero traded places: p2 read 123.6, 118.4 and 142.8 MHz at 20, 16 and 25 pF while
z1 moved from 62 to 228 MHz between 20 and 30 pF, and at tt_3v3_27C z1 ran to its bound and
stopped the bench. At ss_3v0_85C that attempt agreed within 8.4% at 10 pF and 5.9% at 30 pF. The
square-root law, tried on the same corner's model decks, agreed within 2.8% and 2.0%.

The model bench compares the fast 0.6 to 1.1 V step of the step row's deck at 10 and 30 pF,
both views at the same corner, and prints the larger of the rise and fall errors. Each corner
was run as ``signoff sim signoff/daymux.toml model --corner CORNER --out build/sim/model_CORNER
-j 1``, and ss_3v0_85C by ``make model CORNER=ss TEMP=85``:

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 pF
     - 30 pF
     - 30 pF rise, transistors against model
   * - tt_3v3_27C
     - 2.3%
     - 3.3%
     - 88.8 against 91.7 ns
   * - ss_3v0_m40C
     - 4.4%
     - 3.3%
     - 90.1 against 93.1 ns
   * - ss_3v0_85C
     - 2.8%
     - 2.0%
     - 97.3 against 99.3 ns
   * - ff_3v6_m40C
     - 19.4%
     - 2.5%
     - 78.6 against 80.6 ns
   * - ff_3v6_85C
     - 11.7%
     - 6.1%
     - 85.8 against 89.8 ns

From 20 to 30 pF the model holds within 6.1% at every corner, and at 10 pF within 4.4% at the
tt and ss corners. At ff_3v6_m40C the transistors' fast step into 10 pF rises in 43.4 ns with
5.7% of overshoot and the model's in 35.0 ns with 1.6%, so 10 pF misses by 19.4% there and by
11.7% at ff_3v6_85C. No row holds these figures, and slow mode at another load is not compared.
