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
48 um with 5.2% of overshoot). The first fix was a clamp in bias, since replaced by the replica
clamp below, together with M6 at 40 um by 0.45 um. That clamp held x one clamp threshold below
the ibias diode level, so M6 restarted from there rather than from vss. Its drain is on, which
is at vss while powered down, so it added nothing to the powered-down current (6.0 nA at
ff_3v6_85C in the sign-off run). A row of our own configuration bounds the slow step's overshoot
at 5% at every corner with the extracted core.

With the core extracted, x carries 33 fF more and the same step read 6.39% at ss_3v0_m40C,
so the row is missed. Three more attempts, on the extracted core at ss_3v0_m40C in slow mode,
changed only the clamp: 8u by 0.45u read 6.15%, 16u by 0.45u 6.20% and 4u by 0.45u 6.10%, the
best of them. At that corner the clamp held x at 0.17 V, because the ibias diode sits at 0.90 V and
the clamp's threshold is near 0.7 V, while x rests at 0.76 V. A clamp level near 0.5 V would need
a replica of M6 and the clamp on a leg of its own, and the clamp must stay about 0.3 V below
the resting x, or its leakage into x adds millivolts of offset. That change was first judged not
worth its risk to the offset. It was made later as the replica clamp below, with the clamp
level about 0.14 V below the resting x, and its leakage moves the systematic offset by 0.3 mV.

Balancing the slew rates
------------------------

In slow mode the first stage could slew at I_tail / (k Cc), about 5.4 V/us, while the output
source slews the pad at 1.44 V/us (42 uA less the tester's 11 uA into 20.8 pF). Five attempts
added an output source that a falling x switches on, sensed by a small copy of M6 (MD) against
one unit of the output source, so that the output could keep pace with the first stage. Each
was run on the schematic core with ``signoff sim signoff/daymux.toml step --corner
ss_3v0_m40C,ff_3v6_m40C --at mode=0 --schematic``.

.. list-table::
   :header-rows: 1

   * - Change
     - ss_3v0_m40C
     - ff_3v6_m40C
   * - NMOS follower from vdd to out, its gate on MD's drain against one unit (1.25 uA)
     - 67.2%
     - 72.0%
   * - MD's shortfall mirrored 64 times into out, at most 80 uA in slow mode
     - 7.82%
     - 9.23%
   * - the same from two units and MD twice as wide, at most 160 uA
     - 8.66%
     - 8.12%
   * - the same mirrored 128 times, at most 320 uA
     - 22.0%
     - 22.5%
   * - the same with 0.5 um devices in the mirrors, tripping at half of M6's current
     - 23.6%
     - 27.7%

The follower's gate node integrated the unit current for about 40 ns and then drove the pad
far past the input, so the pad relaxed up and down for 400 ns. The mirrored boosts slewed the
pad at up to 15 V/us, but x still fell to 0.03 to 0.3 V. During a rising slew M1 is off, and M4A
can only pull x down. Once the pad slews fast enough that Cc's current lifts a, M4A turns off
and x floats where it fell, so a boost that x controls runs at its full current until the pad
arrives and lets go late. Faster slewing therefore raised the overshoot. Something has to
source current into x, and the boosts were dropped.

Replica clamp
-------------

The clamp that is kept holds x at r6, the gate voltage of a copy of M6 (XMR6) that carries one
unit of the output source's current. XMRC, a copy of the clamp, sits above it, so the clamp
conducts once x falls below r6. During the slew x stays at r6, which is just below M6's
threshold, and M6 conducts part of its current, so the loop takes over as soon as the pad
arrives. At ss_3v0_m40C in slow mode x sat at 0.637 V against 0.780 V at rest. The slew rates
are not balanced: the clamp supplies the first stage's excess current into x instead.

.. list-table::
   :header-rows: 1

   * - Change
     - ss_3v0_m40C
     - ff_3v6_m40C
   * - XMR6 80u by 0.45u (1/50 of M6's current density), schematic core
     - 0.00%
     - 0.00%
   * - XMR6 160u by 0.45u (1/100), schematic core
     - 0.00%
     - 0.00%
   * - XMR6 160u by 0.45u, extracted core of the compact floorplan
     - 0.00%
     - 0.00%
   * - the same with the leg built as below, sign-off run with the core extracted
     - 0.00%
     - 0.00%

The step bench read no overshoot at any of the five corners in slow mode (largest 6e-6%,
``signoff sim signoff/daymux.toml step --at mode=0`` with the core extracted). At rest the clamp
passes about 1/100 of its reference current into x, which lowers the slow-mode DC loop gain:
68.6 dB without the clamp, 57.5 dB with XMR6 at 80u and 62.5 dB at 160u on the amplifier bench
at ss_3v0_85C on the schematic (``signoff sim benches/design.toml amp --at mode=0,1
--schematic``). Its systematic offset moved from -0.59 to -0.91 mV in slow mode and from 1.33 to
1.24 mV in fast mode on the same bench. The clamp also held x in a fast step, where M6 then
conducts during the slew, so the fast rising step settled later (89.7 ns against 63.9 ns at
ss_3v0_85C, limit 300).

The first sign-off run of this clamp (``signoff run signoff/daymux.toml --only spec``) could not
take the slow-mode operating point at tt_3v3_27C in the loop, closed-loop and rejection benches
and in the model's fit ("timestep too small"), and a clamp half as wide had already stopped the
slow step there. Lengthening XMRC and the clamp to 1 um moved the failure from the loop bench to
the closed-loop bench. With the clamp's drain on vdd in place of on, both benches converged, on
the schematic and with the core extracted. The clamp's leg is therefore built as follows:

- the reference leg is switched off by fast, and r is pulled to vss in fast mode and powered
  down, so a fast step runs with no clamp and nothing flows powered down (6.0 nA at
  ff_3v6_85C, ``signoff sim signoff/daymux.toml powerdown``)
- XMRC and the clamp are 2u by 1u, and the clamp's drain is vdd

In the sign-off run of the final circuit the slow step's overshoot is 1e-5% at worst
(ss_3v0_85C), and every locked row is met. The model's fit first stopped at the ss corners with
this core and was changed to follow it (see the failure note on the model fit on the compact
core). The slow-mode DC loop gain is 55.0 dB at worst
(ff_3v6_m40C) against 70 for the stretch row, and the fast rising step settles in 67.5 ns at
worst (tt_3v3_27C).

The compact floorplan brought x's drawn wiring from 33 fF to 17.2 fF (``make extract``), short of
the 15 fF aimed at. Of it, 6.4 fF is to vss, 3.3 fF to cs, 2.6 fF to g and 1.9 fF to a. With the
clamp, the overshoot no longer depends on it.

