Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it by hand
at the worst corner. A second review of the plan added three cases (C1 to C3). The first landing
was then reviewed from its netlists and waveforms (L1 to L5), and the plan's layout, model, logic
and datasheet sections by reading (P1 to P7). Each finding is kept below with the run that now
covers it. Unless a row says otherwise, the figures come from ``make test`` (``signoff run
signoff/daymux.toml`` and ``signoff run signoff/core.toml``) in a clean clone on 2026-12-25,
with the core extracted from its layout and the other blocks on their schematics with estimated
wire loads.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, with its figure
   * - R1
     - serious
     - Powered down with x parked at vdd and both pair gates at 0 V, the pair conducts from the
       x switch into the g switch, 0.1 to 1 mA against the 0.2 uA of the powered-down limit.
     - x, g and a are parked at vss and vbp at vdd, and an NMOS of its own pulls out low.
     - ``powerdown`` at ff_3v6_85C: 0.0060 uA. Parked nodes: vbp 3.6 V, x 0.12 uV, g 0.13 uV,
       a 0, out 0.30 uV, muxout 0.57 uV, pad 0.30 uV, cs 71 mV. Shares: decoder 3.18 nA,
       mux4 0.35 nA, bias 0.25 nA, core 2.04 nA, padnet 0.15 nA. The planted fault
       ``park_x_at_vdd`` puts x back at vdd and reads 218 uA. The port bench checks the pad
       while powered down at every corner (no checkpoint missed).
   * - R2
     - serious
     - With Cc on node a, half of the current that Cc returns reaches x, so f_u is
       gm1 / (pi Cc), four times the reference's equation. The first budget put f_u above p2.
     - Cc in cap_cmim, budgeted with f_u = gm1 / (pi Cc). After L1, Cc is 1.73 pF with a pair
       of W/L 12.
     - ``loop`` at every corner, both modes, at 0.3, 1.0 and 1.5 V (worst printed), phase
       margin at every 0 dB crossing. Fast: 82.6 to 89.5 degrees, f_u 14.9 to 25.1 MHz
       (19.0 at tt_3v3_27C). Slow: 82.0 to 91.4 degrees, f_u 4.8 to 8.3 MHz. DC loop gain
       51.2 to 69.1 dB. The datasheet sets the extracted poles and zero (a fit of two zeros
       and three poles to the loop gain at 1.0 V) beside the reference's equations and ours.
       At tt_3v3_27C in fast mode f_u is 19.4 MHz on the loop bench against 21.1 MHz from
       gm1 / (pi Cc) and 5.27 MHz from the reference's equation (1).
   * - R3
     - moderate
     - Feedback is sensed ahead of rsil, so rsil and the 21 pF load sit inside the loop and
       move p2 and add a zero, worst where rsil is lowest (ff_3v6_m40C).
     - rsil near 100 ohm (42 um by 3 um).
     - ``loop`` at ff_3v6_m40C: 83.4 degrees fast and 83.0 slow at the worst crossing, and
       75.0 and 53.9 degrees of shelf margin. Once outside CI with rsil shorted (``make
       rsil-shorted``, the loop bench with fb tied to the pad): 85.5 and 87.2 degrees at the
       worst crossing at tt_3v3_27C (fast and slow), 82.3 and 82.5 at ff_3v6_m40C, but the
       slow shelf margin falls to 35.2 and 34.0 degrees with 11 dB of gain margin. Part of
       the slow-mode damping therefore rests on the zero of rsil and the load. rsil is never
       below 68 ohm, so every corner holds, but the case stands in the pending list.
   * - R4
     - moderate
     - The offset budget left out the sqrt(2) of a pair and the mirror's weight, which left
       about 3 mV of margin against 15 mV.
     - Pair 48 um2 a side (75 in the first cut), each mirror side 128 um2, rsil near 100 ohm.
     - ``offset``, 30 fixed-seed samples at every corner in both modes: mean plus or minus
       3 sigma within -7.59 and 8.56 mV. The smaller pair of L1 and its lower gm1 raise the
       mirror's share, from 5.64 mV in the first cut.
   * - R5
     - moderate
     - The tester's 10 uA does not scale, so gm2 falls about five times in slow mode, and
       cutting the slow tail would break the 8:1 of every branch.
     - Every branch scales 8:1 and no branch is cut. Slow mode was checked first.
     - ``loop`` and ``closed_loop`` in slow mode at every corner: 82.0 degrees and 4.47 MHz
       at worst. ``supply``: 0.0511 mA slow and 0.403 mA fast at tt_3v3_27C (8:1 in the
       branches, the tester's current apart). The planted fault ``fast_leg_on_fastb`` runs
       the fast leg in slow mode and reads 0.403 mA against 0.1.
   * - C1
     - serious
     - Parking ibias at vss makes the wake-up wait for the 10 uA bench current to recharge the
       pin, its pad and its cable. The fixture had no capacitance there, so both wake rows
       passed while the port would fail on a real tester.
     - The ibias diode stays conducting when powered down, the legs are switched by ``on``,
       and the fixture puts 100 pF on ibias.
     - With the plan's park switch on ibias put back in a copy, ``wake`` at tt_3v3_27C read
       6.50 us fast (limit 1.5) and 8.53 us slow (limit 8), so the case held. Now ``wake``
       reads 0.115 us fast (ss_3v0_85C) and 0.885 us slow (ss_3v0_m40C) at worst, and the row
       ``ibias_held_powered_down`` of our configuration holds the pin at 0.74 V or more
       powered down at every corner.
   * - C2
     - moderate
     - The AC benches stated no input level, so a loss of gm1 or loop gain at 0.3 or 1.5 V
       would pass every row.
     - ``closed_loop`` and ``loop`` run at 0.3, 1.0 and 1.5 V and print the lowest figure.
     - Bandwidth and phase margin hold at both ends. The DC loop gain does not: at 0.3 V in
       fast mode it falls to 51.2 dB at ss_3v0_85C (about 67 dB at 1.0 V), where the output
       NMOS leaves saturation. Only the stretch row is missed, and it stands in the pending
       list.
   * - C3
     - moderate
     - mux4 had no coupling from the inputs to muxout, so the rejection row would read far
       above the 55 dB budget whatever the layout.
     - mux4 carries 3 fF from each input to muxout and wire loads of 10 fF on each input and
       5 fF on muxout.
     - ``rejection`` at tt_3v3_27C in a copy: 139 dB with no coupling, 56.0 dB with 6 fF a
       channel, so the case held. With the 3 fF now in mux4, 59.8 to 63.9 dB over every
       corner and mode.
   * - L1
     - serious
     - Slow mode had a lightly damped pole pair near 30 MHz. Its loop gain crossed 0 dB near
       9 MHz and stayed within a few dB of it up to 25 MHz while the phase fell to 10 degrees,
       the loop measurement read only the first crossing, and a slow step overshot by 8%.
     - ``measure/loopgain.py`` takes the phase margin at every 0 dB crossing and prints the
       gain margin and the least margin where the gain is above -6 dB (shelf). The pair is
       W/L 12, so the mirror's gm is above gm1 in slow mode, with Cc 1.73 pF and M6 40u by
       0.45u. A clamp in bias holds x up while the output slews. Every branch stays 8:1.
       The failure notes on the slow-mode pole pair and on the slow step overshoot keep each
       attempt.
     - Rows of our own: ``loop_shelf_margin`` reads 53.9 degrees at worst (ff_3v6_m40C,
       slow; limit 45). ``step_overshoot_slow`` reads 6.10% at ss_3v0_m40C and 5.03% at
       ff_3v6_m40C against 5%, missed with the core extracted (4.95% on the schematic), and
       stands in the pending list. In the first cut the shelf margin read 34.3 degrees.
   * - L2
     - moderate
     - ``benches/run.py`` kept a second copy of the corner header for the design targets.
     - make sim, make blocks, make rsil-shorted and make crossings call ``signoff sim`` with
       ``--at temp=`` and ``--at mode=``, writing under build/sim/. ``benches/run.py`` is
       gone.
     - ``make sim CORNER=ss TEMP=-40 MODE=fast`` runs the port at ss, 3.0 V and -40 C, with no
       checkpoint missed, and writes its plot. A wrong CORNER, MODE or TEMP stops with a
       message.
   * - L3
     - moderate
     - At a channel change the pad dips while muxout floats in the break-before-make gap, and
       switch charge goes back into the observed nodes. No figure showed how far.
     - ``port`` prints ``kick_in_mv`` (largest excursion of in0 to in3 behind their 1 kohm)
       and ``kick_pad_mv`` at channel changes.
     - ``port`` at every corner: inputs 398 to 594 mV (ff_3v6_m40C), pad 120 to 203 mV
       (ff_3v6_85C). The newly selected input is pulled toward the old muxout level by
       charge sharing for a few nanoseconds. No limit bounds either figure. The datasheet
       gives both for every corner, with a plot of one channel change.
   * - L4
     - moderate
     - The kit's LU.b flags an N+ area only when no part of it lies within 20 um of a tie, a
       weaker rule than the specification's.
     - ``layout/latchup.py`` measures every point of every N+ area outside a well.
     - Row ``lu_b``: 6 um on the drawn core (limit 20). Its tests read 16 and 20.1 um on small
       layouts and 39 um on a long area with a tie at one end.
   * - L5
     - moderate
     - The crossings of the specification's ranges had not been run.
     - ``make crossings`` runs amp, port, decoder and mux4 once at ss_3v0_m40C, ff_3v0_85C,
       ss_3v0_85C_bcs (ss devices, bcs passives) and ff_3v6_m40C_wcs (ff devices, wcs
       passives), from benches/design.toml, outside CI.
     - Run on 2026-12-25 with the extracted core, every run passed. Amplifier block: phase
       margin 83.9 to 93.1 degrees, slow shelf margin 58.2 to 70.0 degrees (ff_3v0_85C
       lowest), f_u 18.5 to 21.2 MHz fast and 5.9 to 6.9 MHz slow. Port: no checkpoint
       missed in either mode, worst error 3.85 mV (ss_3v0_85C_bcs, fast), kicks up to 600 mV
       on an input and 165 mV on the pad. Decoder: no overlap, glitch or decode error,
       break-before-make gap 10.4 to 22.8 ns, 0.94 to 2.25 nA powered down. mux4: on
       resistance 310 to 1096 ohm, rejection 59.4 to 61.8 dB. No block failed, so no row was
       added.
   * - P2
     - serious
     - cmim's plates are on Metal5 and TopMetal1, which straps on Metal1 to Metal3 never
       reach.
     - Via stacks up to Metal5 for out, and from the top plate through TopVia1 onto a Metal5
       island for a.
     - ``signoff run signoff/core.toml``: LVS matches with Cc between a and out. The planted
       fault ``cc_to_x`` lands the top-plate strap on x and LVS catches it.
   * - P4
     - moderate
     - Stacked split-mirror fingers leave a middle node each, and an end dummy from g to vss
       is an extra device.
     - Every middle node of a side is strapped to one net (d3, a), and each dummy is on its
       own diffusion with every terminal on its supply.
     - LVS of signoff/core.toml: 10 devices and 9 ports match, every dummy dropped.
   * - P5
     - moderate
     - The own LU.b script printed a distance with no bound.
     - ``layout/latchup.py`` is a command bench with the row ``lu_b`` at 20 um. It stands in
       signoff/daymux.toml, because the sign-off takes a command bench in a configuration of
       kind analog only when it reads the extracted netlist.
     - ``signoff run signoff/daymux.toml``: 6 um.
   * - P1
     - serious
     - Once the core runs from its extraction, a circuit fault patched into cells/core.spice
       moves no figure, and the model's fit follows the faulty transistors, so the agreement
       row cannot catch it either.
     - The fault that must move a model figure patches bias, which stays schematic: a second
       named entry of ``fast_leg_on_fastb``, caught by the own row ``model_slew_fast`` on the
       fitted fast slew rate (at least 5 V/us, from the settling row's 300 ns).
     - ``signoff run signoff/daymux.toml``, faults: ``fast_leg_on_fastb_model`` reads 1.44 to
       1.56 V/us at the five corners, so the row is missed everywhere. Without the fault the
       row reads 14.0 V/us at worst (ss_3v0_85C).
   * - P3
     - moderate
     - A bias state that followed EN through the wake time both ways would power the model
       down 7 to 200 times slower than the pull-down does.
     - The lag's time constant moves smoothly with EN from the mode's tau_off to its
       tau_wake, and the model bench fits both in each mode.
     - Model bench at every corner: tau_off 2.8 to 4.4 ns fast and 4.2 to 5.0 ns slow,
       tau_wake 10.8 to 11.5 ns fast and 26.7 to 40.9 ns slow. The model's power-down time
       (EN falling to the pad below 20 mV) is within 0.5% of the transistors' (26.7 to
       53.5 ns) in both modes, and its wake time within 0.6%. With one tau_off fitted in fast
       mode, the slow power-down had been 10 to 21% fast (failure note on the model's
       power-down). ``make sweeps`` toggles EN both ways in its 2 ms random record with no
       checkpoint missed.
   * - P6
     - moderate
     - A design-time target that calls ``signoff sim`` without ``--out`` empties the sign-off
       record, and the datasheet would then print a one-corner table as the sign-off run.
     - make sim, blocks, model and the rest write under build/sim/. ``make datasheet`` reads
       only build/signoff/ and refuses a missing, failed or partial record.
     - In a clean clone after ``make test``, ``make model CORNER=ss`` ran the fit under
       build/sim/model/, and ``make datasheet`` then wrote a datasheet identical to the one
       that CI's run had written. ``make model CORNER=xx`` stops with exit status 2. The
       datasheet's tests refuse a missing record, a failed verdict, a partial run and a
       record under build/sim/.
   * - P7
     - moderate
     - A reset that left fast out leaves it unknown while mode is unknown, so the reset test
       fails a correct design, or, with the clock running through reset, passes a design that
       forgets fast.
     - Reset drives fast low with every gate open, park high and on low. The reset test drives
       known inputs a setup time before rst_n is released, and half of its copies see no
       clock edge until then.
     - ``logic_reset`` reads 0. A copy with fast left out of the reset read 16 unknown
       outputs, and the first form of the test, clocked through reset, read 0 on that copy
       (failure note on the reset test clock).

Left open by the reviewers
--------------------------

- The subthreshold current of the decoder's input PMOS at 0.3 V below a 3.6 V supply. The
  ``powerdown`` run at ff_3v6_85C gives the whole decoder 3.18 nA of its 35 nA share.
- The headroom of the pair and the transmission gates at 0.3 and 1.5 V at ss_3v0_m40C. The
  ``loop`` run there gives 89.5 degrees and 19.4 MHz at 0.3 V in fast mode, and the ``port``
  run misses no checkpoint at any corner or crossing.
