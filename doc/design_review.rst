Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it by hand
at the worst corner. A second review of the plan added three cases (C1 to C3). The first landing
was then reviewed from its netlists and waveforms (L1 to L5), the plan's layout, model, logic
and datasheet sections by reading (P1 to P7), and the landings of the drawn core, the model, the
logic and the datasheet from their netlists, layout, waveforms and documents (D1 to D6, N1 to
N5), and the repaired port likewise (E1 to E3, N6 to N11). A check of the datasheet's
fitted-parameter table against the fit added M1. The review of the plan's drawn
blocks added V3, kept with the drawn blocks below, and the review of the 1.2 V port's plan added
V1, V2 and W1 to W4, kept with the 1.2 V port. Each finding is kept with the run that now
covers it. Unless a row says otherwise, the figures of the first sections come from ``make
test`` (``signoff run signoff/daymux.toml`` and ``signoff run signoff/core.toml``) in a clean
clone on 2026-12-25, with the core extracted from its layout and the other blocks on their
schematics with estimated wire loads; the section on the drawn blocks gives the run with every
analog block extracted.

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
     - ``powerdown`` at ff_3v6_85C: 0.0064 uA. Parked nodes: vbp 3.6 V, x 0.14 uV, g 0.13 uV,
       a 0, out 0.30 uV, muxout 0.58 uV, pad 0.30 uV, cs 71 mV. Shares: decoder 3.47 nA,
       mux4 0.41 nA, bias 0.32 nA, core 2.04 nA, padnet 0.15 nA. The planted fault
       ``park_x_at_vdd`` puts x back at vdd and reads 196 uA. The port bench checks the pad
       while powered down at every corner (no checkpoint missed).
   * - R2
     - serious
     - With Cc on node a, half of the current that Cc returns reaches x, so f_u is
       gm1 / (pi Cc), four times the reference's equation. The first budget put f_u above p2.
     - Cc in cap_cmim, budgeted with f_u = gm1 / (pi Cc). After L1, Cc is 1.73 pF with a pair
       of W/L 12.
     - ``loop`` at every corner, both modes, at 0.3, 1.0 and 1.5 V (worst printed), phase
       margin at every 0 dB crossing. Fast: 84.3 to 90.8 degrees, f_u 15.0 to 25.4 MHz
       (19.2 at tt_3v3_27C). Slow: 85.6 to 93.3 degrees, f_u 4.7 to 7.7 MHz. DC loop gain
       51.3 to 61.1 dB. The datasheet sets the poles and zeros of a nodal model from the
       extracted operating point beside the loop bench and the reference's equations (D4).
       At tt_3v3_27C in fast mode f_u is 19.6 MHz on the loop bench at 1.0 V against 21.1 MHz
       from gm1 / (pi Cc) and 5.27 MHz from the reference's equation (1).
   * - R3
     - moderate
     - Feedback is sensed ahead of rsil, so rsil and the 21 pF load sit inside the loop and
       move p2 and add a zero, worst where rsil is lowest (ff_3v6_m40C).
     - rsil near 100 ohm (42 um by 3 um).
     - ``loop`` at ff_3v6_m40C: 85.2 degrees fast and 86.5 slow at the worst crossing, and
       77.8 and 61.7 degrees of shelf margin. Outside CI with rsil shorted (``make
       rsil-shorted``, the loop bench with fb tied to the pad), the slow shelf margin of the
       compact core falls to 32.2 degrees at tt_3v3_27C and 31.4 at ff_3v6_m40C with 10.5 dB
       of gain margin (35.2 and 34.0 with the first floorplan). Part of the slow-mode damping
       therefore rests on the zero of rsil and the load. rsil is never below 68 ohm, so every
       corner holds, but the case stands in the pending list.
   * - R4
     - moderate
     - The offset budget left out the sqrt(2) of a pair and the mirror's weight, which left
       about 3 mV of margin against 15 mV.
     - Pair 48 um2 a side (75 in the first cut), each mirror side 128 um2, rsil near 100 ohm.
     - ``offset``, 30 fixed-seed samples at every corner in both modes: mean plus or minus
       3 sigma within -7.46 and 9.26 mV. The smaller pair of L1 and its lower gm1 raise the
       mirror's share, from 5.64 mV in the first cut.
   * - R5
     - moderate
     - The tester's 10 uA does not scale, so gm2 falls about five times in slow mode, and
       cutting the slow tail would break the 8:1 of every branch.
     - Every branch scales 8:1 and no branch is cut. Slow mode was checked first.
     - ``loop`` and ``closed_loop`` in slow mode at every corner: 85.6 degrees and 4.31 MHz
       at worst. ``supply``: 0.0525 mA slow and 0.403 mA fast at tt_3v3_27C (8:1 in the
       branches, the tester's current apart, with the slow mode's x clamp leg of D1 adding
       about 1.3 uA). The planted fault ``fast_leg_on_fastb`` runs the fast leg in slow mode
       and reads 0.414 mA against 0.1.
   * - C1
     - serious
     - Parking ibias at vss makes the wake-up wait for the 10 uA bench current to recharge the
       pin, its pad and its cable. The fixture had no capacitance there, so both wake rows
       passed while the port would fail on a real tester.
     - The ibias diode stays conducting when powered down, the legs are switched by ``on``,
       and the fixture puts 100 pF on ibias.
     - With the plan's park switch on ibias put back in a copy, ``wake`` at tt_3v3_27C read
       6.50 us fast (limit 1.5) and 8.53 us slow (limit 8), so the case held. Now ``wake``
       reads 0.122 us fast (ss_3v0_m40C) and 0.896 us slow (ss_3v0_85C) at worst, and the row
       ``ibias_held_powered_down`` of our configuration holds the pin at 0.74 V or more
       powered down at every corner.
   * - C2
     - moderate
     - The AC benches stated no input level, so a loss of gm1 or loop gain at 0.3 or 1.5 V
       would pass every row.
     - ``closed_loop`` and ``loop`` run at 0.3, 1.0 and 1.5 V and print the lowest figure.
     - Bandwidth and phase margin hold at both ends. The DC loop gain does not: at 0.3 V in
       fast mode it falls to 51.3 dB at ss_3v0_85C (68.1 dB at 1.0 V), where the output
       NMOS leaves saturation. Only the stretch row is missed, and it stands in the pending
       list.
   * - C3
     - moderate
     - mux4 had no coupling from the inputs to muxout, so the rejection row would read far
       above the 55 dB budget whatever the layout.
     - mux4 carried 3 fF from each input to muxout and wire loads of 10 fF on each input and
       5 fF on muxout. mux4 is now drawn, and the port simulates its extraction, with the
       input routes of 10 fF kept in cells/daymux.spice.
     - ``rejection`` at tt_3v3_27C in a copy: 139 dB with no coupling, 56.0 dB with 6 fF a
       channel, so the case held. With the 3 fF in the schematic, 59.6 to 63.8 dB over every
       corner and mode; with mux4 extracted (0.75 to 0.76 fF from each input to muxout), 72.0
       to 74.2 dB.
   * - L1
     - serious
     - Slow mode had a lightly damped pole pair near 30 MHz. Its loop gain crossed 0 dB near
       9 MHz and stayed within a few dB of it up to 25 MHz while the phase fell to 10 degrees,
       the loop measurement read only the first crossing, and a slow step overshot by 8%.
     - ``measure/loopgain.py`` takes the phase margin at every 0 dB crossing and prints the
       gain margin and the least margin where the gain is above -6 dB (shelf). The pair is
       W/L 12, so the mirror's gm is above gm1 in slow mode, with Cc 1.73 pF and M6 40u by
       0.45u. A clamp in bias holds x up while the output slews in slow mode (D1). The
       failure notes on the slow-mode pole pair and on the slow step overshoot keep each
       attempt.
     - Rows of our own: ``loop_shelf_margin`` reads 61.7 degrees at worst (ff_3v6_m40C,
       slow; limit 45). ``step_overshoot_slow`` reads 0.00001% at worst (ss_3v0_85C; limit
       5%) with the core extracted. In the first cut the shelf margin read 34.3 degrees.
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
     - ``port`` at every corner, after D3: inputs 473 to 733 mV (ff_3v6_m40C), pad 8 to
       39 mV (ff_3v6_m40C, the side above the span, which is the buffer's overshoot of the new
       level), and 0.134 to 0.136 pC of charge through an input's source. No limit bounds them.
       The datasheet gives them for every corner, with a plot of one channel change. Before D3
       the pad read 120 to 203 mV.
   * - L4
     - moderate
     - The kit's LU.b flags an N+ area only when no part of it lies within 20 um of a tie, a
       weaker rule than the specification's.
     - ``layout/latchup.py`` measures every point of every N+ area outside a well.
     - Row ``lu_b``: 9 um on the compact core of D6 (6 um on the first floorplan; limit 20). Its tests read 16 and 20.1 um on small
       layouts and 39 um on a long area with a tie at one end.
   * - L5
     - moderate
     - The crossings of the specification's ranges had not been run.
     - ``make crossings`` runs amp, port, decoder and mux4 once at ss_3v0_m40C, ff_3v0_85C,
       ss_3v0_85C_bcs (ss devices, bcs passives) and ff_3v6_m40C_wcs (ff devices, wcs
       passives), from benches/design.toml, outside CI.
     - Run on 2026-12-25 in the clean clone after ``make test``, with the compact core
       extracted and the decoder and mux4 of D3, every run passed. Amplifier block: phase
       margin 85.7 to 94.9 degrees, slow shelf margin 63.3 to 76.1 degrees (ff_3v0_85C
       lowest), f_u 18.6 to 21.3 MHz fast and 5.8 to 6.7 MHz slow. Port: no checkpoint missed
       in either mode, worst error 3.80 mV (ss_3v0_85C_bcs, fast), up to 0.140 pC of charge
       injection and 727 mV of kick on an input, and up to 31.7 mV on the pad. Decoder: no
       overlap, glitch or decode error, break-before-make gap 5.9 to 13.0 ns against a decode
       skew of 5.2 to 8.3 ns, 1.02 to 2.48 nA powered down. mux4: on resistance 310 to 1096
       ohm, rejection 59.3 to 61.7 dB. No block failed, so no row was added.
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
     - ``signoff run signoff/daymux.toml``: 9 um.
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
       row reads 14.1 V/us at worst (ss_3v0_85C). The row now reads the bench model_slew, which
       runs only the fit's measurement of the slew rate, so the fault no longer reruns the
       whole fit at every corner.
   * - P3
     - moderate
     - A bias state that followed EN through the wake time both ways would power the model
       down 7 to 200 times slower than the pull-down does.
     - The lag's time constant moves smoothly with EN from the mode's tau_off to its
       tau_wake, and the model bench fits both in each mode.
     - Model bench at every corner: tau_off 2.8 to 4.4 ns fast and 4.1 to 5.0 ns slow,
       tau_wake 9.4 to 12.5 ns fast and 35 to 42 ns slow. The model's power-down time (EN
       falling to the pad below 20 mV) is within 0.5% of the transistors' (26.5 to 53.0 ns)
       in both modes, and its wake time within 0.5%. With one tau_off fitted in fast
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

Review of the drawn core, the model and the logic
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, with its figure
   * - D1
     - serious
     - The slow step overshot 6.10% at ss_3v0_m40C with the core extracted. The output source
       slews the pad at about 1.5 V/us while the first stage could slew near 5 V/us, so x
       collapsed far below M6's threshold, and 33 fF of drawn wiring on x slowed its return.
     - A clamp in bias holds x at the gate voltage of a copy of M6 run at about 1/100 of its
       current density, so M6 sits at its threshold while the pad slews and the loop takes
       over as soon as the pad arrives. Its leg runs only in slow mode and is parked powered
       down. The old x clamp is gone. Balancing the slew rates by a boosted output source was
       tried five ways and dropped (failure note on the slow step overshoot). The compact
       floorplan of D6 brings x to 17.2 fF, short of the 15 fF aimed at; with the clamp the
       overshoot no longer depends on it.
     - ``step_overshoot_slow``: 0.00001% at worst (limit 5%), so the row left the pending
       list. The clamp's leakage lowers the slow-mode DC loop gain to 55.0 dB at worst
       (ff_3v6_m40C) and adds about 1.3 uA in slow mode (``supply_slow`` 0.0525 mA). With the
       clamp open in fast mode, the fast step overshoots 0.85 to 7.74% (ff_3v6_m40C), which no
       row bounds.
   * - D2
     - moderate
     - The DC loop gain at 0.3 V was 51.2 dB at ss_3v0_85C fast, since the 0.45 um M6 leaves
       saturation at 0.3 V output.
     - Third attempt: M6 at 80u by 1u and the upper split halves at 2 um.
     - On the schematic the loop bench read 51.7 dB, and the amplifier bench lost its margins
       (48.3 degrees fast and 28.3 degrees of slow shelf margin at ff_3v6_m40C), so the sizes
       were not kept. ``loop_gain_stretch`` reads 51.3 dB and stays in the pending list after
       three recorded attempts (failure note on the stretch rows).
   * - D3
     - moderate
     - At ff_3v6_m40C the opening switch's channel charge, with 0.04 ns select edges, took
       muxout down before the old gate was half open, muxout floated for 11 to 16 ns, and the
       pad dipped 202 mV.
     - Each select pair turns off through a 12 um long device (3.4 to 7.3 ns, 10 to 90%), the
       hold leaves a gap of 5.9 ns at ff_3v6_m40C against a decode skew of 5.2 ns, and
       half-size dummy switches in antiphase sit on muxout. The port bench prints
       ``kick_charge_pc`` beside ``kick_in_mv`` and ``kick_pad_mv``.
     - ``port`` at every corner: 0.134 to 0.136 pC through an input's source (channel 3 to 0),
       inputs kicked 473 to 733 mV for a few nanoseconds, the pad 5.5 to 10.9 mV below the
       span of a change. The dummies add about 39 fF to muxout and a third of the charge
       (0.086 pC without them), which is muxout's own charge shared with the new input
       (failure note on the channel-change kick). Decoder bench at ss_3v0_m40C, ff_3v0_85C
       and ff_3v6_m40C: gap 8.0, 11.5 and 5.9 ns against skews of 6.1, 8.0 and 5.2 ns, no
       overlap or decode error.
   * - D4
     - moderate
     - The datasheet set one fitted zero against equation (3), from a fit that lumped a
       cluster of poles and zeros, and never named the mirror's gate capacitance.
     - model/nodal.py builds the loop's nodal model from the operating point of every device
       of core, bias, mux4 and padnet (transconductances, the whole capacitance matrix with
       overlap and junction capacitances), the extracted wiring, Cc, rsil and the load, and the
       datasheet gives its poles and zeros, marks the doublets and names the capacitance and
       pole of g. The small-signal values now turn a reversed extracted device round before
       taking its terminal capacitances, which had counted a source for a drain and put C1 at
       182 fF where 125 fF is right (tt_3v3_27C, fast, first floorplan).
     - ``make datasheet`` from CI's run: the nodal model's f_u lies within 0.1% of the loop
       bench's and its phase margin within 0.2 degrees at every corner and mode at 1.0 V.
       g carries 0.57 to 0.87 pF. Its tests check one device's stamp against ngspice's own AC
       within 1%, and catch transposed capacitances.
   * - D5
     - moderate
     - Both diffusion ends of the mirror were M3B fingers with no dummy on the same diffusion.
     - The mirror is drawn in 16 um fingers with a gate-off finger at each end of its
       diffusion.
     - LVS of signoff/core.toml: 10 devices and 9 ports match. ``offset``: 9.26 mV at worst
       (8.56 mV before, with 33 fF on x and the first mirror).
   * - D6
     - low
     - The core was 6648 um2, 29% of it empty, with no tie ring around the pair's well or M6.
     - The floorplan of the README (mirror under the pair, M6 beside the mirror, Cc beside
       both), with rings of substrate ties around M6 and the pair's well.
     - ``make layout``: 80.1 by 56.7 um, 4539 um2. ``lu_b`` 9 um, DRC clean on the kit's
       decks, 224 fF of wiring (``make extract``).
   * - N1
     - serious
     - One register on each asynchronous pin let a metastable en or sel bit close a gate with
       muxout parked, or two gates at once, and the bench never showed it.
     - Two flip-flops on each of sel, en and mode, a false path from those pins in
       flow/constraint.sdc, inputs changed at random phases of the clock, and a case that
       holds each first flop unknown through the next edge at every state and input.
     - ``logic_bench``: 0 failures, the metastable case included (131072 cases). A copy that
       decodes straight from the first flops counts 618066, and the planted fault
       ``break_before_make_dropped`` 427475 (failure note on the RTL's metastable case).
   * - N2
     - serious
     - The slow step at ss_3v0_85C settled at 246 against 309 ns falling (-20.3%) and 486
       against 444 ns rising on the model, which had one real second pole and no slow step
       in its comparison.
     - The model's second stage is a pole pair with its Q, the zero acts through the output's
       slope, and the bench compares the slow step as well, held by our own row
       ``model_agreement_slow`` at 15%.
     - ``model_agreement_slow``: 1.67 to 2.37% over the corners. At ss_3v0_85C the slow step
       now reads 318.3 against 313.0 ns falling and 498.1 against 501.5 ns rising (failure
       note on the model of the slow step).
   * - N3
     - moderate
     - z1 sat at the fit's bound of 100 GHz, so the model had no working zero.
     - z1, p2 and q2 are fitted with f_u to the loop gain from 0.2 to 10, and a parameter at a
       bound stops the bench. The band started at 0.3 and was widened for the compact core
       (failure note on the model fit on the compact core).
     - Model bench at every corner: z1 89 to 181 MHz fast (851 MHz at ff_3v6_85C) and 13 to
       29 MHz slow, none at a bound. ``model_agreement``: 2.45 to 9.79%.
   * - N4
     - moderate
     - make model CORNER=ss TEMP=-40 ran at ss_3v0_85C, make sweeps read only the typical
       parameters, and make sim before make layout stopped at a missing GDS.
     - A CORNER and TEMP that name a locked corner run it, any other TEMP moves the process's
       85 C corner, the parameter file is named by the temperature it ran at, make sweeps
       reads the file of its CORNER and TEMP and refuses a missing one with the command that
       makes it, and the targets that simulate draw the core first when it is missing.
     - In a clean clone after ``make test``: ``make model CORNER=ss TEMP=-40`` ran at
       ss_3v0_m40C and wrote build/model/ss_3v0_m40C.params (5.83% fast and 1.81% slow), and
       ``make sweeps CORNER=ss TEMP=-40`` read it and passed every record. In a tree with no
       fit at that corner, ``make sweeps CORNER=ss TEMP=-40`` stopped with exit status 2 and the
       make model command to run. In a fresh clone ``make -n sim`` draws the core first.
   * - N5
     - low
     - flow/config.mk replaced the platform's track and global-routing scripts.
     - The flow runs the platform's own scripts with only the design's settings.
     - ``flow``: 15.17 ns of setup slack, 0.116 ns of hold slack, 0 route violations, 53
       cells, 15 of them flip-flops.

Review of the repaired port
---------------------------

Unless a row says otherwise, the figures come from ``make test`` in a clean clone on 2026-12-25
(both configurations SIGNOFF PASS), with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, with its figure
   * - E1
     - serious
     - The select inputs switched at 0.72 to 0.84 V, so with 20 and 50 ns pin edges the decode
       of a change between channels 1 and 2 passed through channel 3 for longer than the hold,
       and in3, never selected, was kicked by up to 350 mV.
     - Each pin reaches a weak input stage (NMOS 0.3u by 16u, PMOS 0.3u by 8u) through about
       400 kohm of rhigh. The stage switches at 1.39 to 1.68 V, and the resistor keeps its
       output within a junction drop of the rails with 1 ns pin edges. The hold and the select
       lines are driven through stacked current limits, so no node of the decoder swings far
       beyond the rails (failure notes on the select input thresholds and on the
       channel-change kick).
     - ``stray_conduction`` (own row, 0.5 ns): 0 ns at every corner, with 20 and 50 ns pin
       edges together and 4 ns apart, and stray_kick_mv 2.3 to 3.8 mV. The first decoder read
       28.1 ns and 353 mV at ff_3v6_m40C. ``supply_off_low_high`` (own row, SEL and MODE high at
       3.0 V at vdd 3.6 V): 0.030 uA (0.2 uA). The decoder bench (``signoff sim
       benches/design.toml decoder``) with 1, 20 and 50 ns edges: no overlap, glitch or decode
       error at ff_3v6_m40C, ff_3v6_85C, ss_3v0_m40C and ss_3v0_85C, and rail_excursion_mv 333
       and 559 at the ff corners against 2924 and 2958 with the decoder before.
   * - E2
     - moderate
     - The half-size dummies raised the charge of a change from 0.078 to 0.134 pC and did not
       lower the 473 to 733 mV input kick.
     - Both edges of each select pair are slow, the turn-on slower than the turn-off, and the
       dummies are gone.
     - ``port``: kick_in_mv 74 to 146 mV and kick_charge_pc 0.086 to 0.087 pC at every corner.
       Without the dummies the pad dips 42 to 48 mV below the old level on a rising change
       (kick_pad_mv), against 5.5 to 10.9 mV with them; no row bounds it, and the README says so.
   * - E3
     - low
     - The fast step overshoots up to 7.7% while x is held near ground and M6 is off.
     - Accepted for an observation port.
     - The datasheet gives the fast step's overshoot at every corner with its cause: 0.84%
       (ss_3v0_85C) to 7.75% (ff_3v6_m40C).
   * - N6
     - serious
     - The model switched channel about 25 ns early, so a 0.4 V channel change settled 45 to
       50% sooner on the model at ss_3v0_85C.
     - Each decoded weight of the model passes a lag, tsel, fitted at the corner on the
       transistors' fast 0.8 V change. A trial whose pad never reaches the new channel counts
       as unsettled, and the records' segments are long enough for a port whose fast mode has
       lost its bias (failure note on the model of a channel change).
     - ``model_channel_change`` (own row, 15%): 10.9 to 13.5% at every corner, tsel 42 to 78
       ns. make sweeps checks each channel change halfway through the delay and after it.
   * - N7
     - moderate
     - The model's output was a stiff source ahead of rsil, so a 30 pF step settled 42% sooner
       on the model at ss_3v0_85C.
     - A parameter cload: the rising slew follows the output's capacitance, and p2 and q2 its
       square root (failure note on the model's pad load).
     - Model bench: load_error_30pf_pct 2.0 to 6.1% at every corner, load_error_10pf_pct 2.5 to
       4.7% at tt and ss and 11.7 and 19.3% at the ff corners. The README gives the load range.
   * - N8
     - low
     - One zero could mark several poles as doublets in the datasheet.
     - Each zero pairs with at most its nearest pole, within 5%.
     - tests/test_datasheet.py (test_doublet_pairs, both orders), and ``make datasheet``.
   * - N9
     - low
     - Rows that run at no corner were given as at tt_3v3_27C.
     - The datasheet gives the flow corner that the flow reports for the slack rows, and no
       corner for the others.
     - tests/test_datasheet.py, and ``make datasheet``: setup at the slow corner of the flow,
       hold at the fast corner.
   * - N10
     - low
     - The core's picture was 600 by 424 pixels.
     - 2000 pixels wide, every finger of the pair and unit of the mirror named, the gate-off
       fingers marked and the x net outlined.
     - ``make layout``: doc/core_layout.png, 2000 by 1390 pixels.
   * - N11
     - low
     - make sweeps CORNER=ss asked for a fit at 27 C, and make rtl did nothing.
     - Without TEMP, make sweeps takes the one fitted locked corner of the process and says
       which; phony rtl and flow targets.
     - make sweeps with one, none and two fits of a process (each case checked with dummy fit
       files), ``make rtl`` (0 failures, 0 unknowns) and ``make flow``.
   * - M1
     - low
     - The fitted-parameter table lacked vwind, tsel, rpd, cout and cfit, so a model card built
       from it took the defaults.
     - Every model-card parameter is printed, and a table lacking one is refused.
     - ``make datasheet``, tests/test_datasheet.py.

The third attempt at the fast bandwidth stretch row, a tail of six units, reached 17.4 MHz at
ss_3v0_85C with every locked row met on the transistors, but the model bench could then fit no
fast-mode zero at tt_3v3_27C and ff_3v6_m40C, so the tail went back to four units and the row
stays pending (failure note on the stretch rows).

Drawn blocks beyond the core
----------------------------

mux4, bias and padnet are drawn by layout/mux4.py, bias.py and padnet.py on the helpers of
layout/draw.py, each with a configuration of kind analog (signoff/mux4.toml, bias.toml and
padnet.toml) at tt_3v3_27C, ss_3v0_85C and ff_3v6_m40C with one row on the block alone. Every row
of signoff/daymux.toml now runs the core, mux4, bias and padnet from their extractions, and only
the decoder's static gates from their schematic. The figures come from ``make test`` in a clean
clone on 2026-12-25, all five configurations SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, with its figure
   * - V3
     - moderate
     - The drawn mux4's own row asked for 60 dB of isolation, which 3 fF of coupling a channel
       and 2.1 kohm of source and on-resistance would miss (58.5 dB).
     - The row is 55 dB, and the drawing keeps each input's coupling to muxout under 3 fF:
       muxout runs between two vss shields, no select line runs beside it, and the inputs
       cross it once each.
     - ``mux4_isolation`` of signoff/mux4.toml (55 dB): 69.7 dB at ss_3v0_85C, 71.9 dB at tt_3v3_27C and 73.2 dB at ff_3v6_m40C. The extraction
       gives 0.75 to 0.76 fF from each input to muxout.

Two failures met on the way have notes of their own. The first drawing of bias ran x along the
park row beside g and onb and added 3.1 fF to x, which raised the fast step's overshoot at
ss_3v0_85C and moved model_agreement there from 10.2 to 16.7%; x now ends on a short strap
reached from above, adds 0.6 fF, and the row reads 10.5% (failure note on x in the drawn bias
block; 11.3% in the clean-clone run of 2026-12-26, whose step bench takes time steps up to 2 ns). Three faults now redraw the blocks in copies of the project at the same time, and the
kit's PCell library clashed in the shared temporary folder until each project got its own
(failure note on drawing two projects at once). The nodal model reads the wiring of every drawn
block, and removes the body of the extracted rsil, which conducts to nothing (failure note on the
nodal model on the extracted pad network).

The 1.2 V port
--------------

The review of the plan's 1.2 V port (V1, V2, W2 to W4) is kept here with the runs that now cover
each finding; W1 concerns the drawn RNIC core, which is not drawn yet. Every block of the 1.2 V
port is simulated from its schematic. The figures of the rows' benches come from
``signoff run signoff/daymux12.toml`` in the clean-clone run of ``make test`` on 2026-12-26
(commit 9fd985b); those of benches/design12.toml (``loop_rsil_shorted``, ``powerdown_devices``)
from ``signoff sim`` runs of that file, one bench at one corner, on the same day.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, with its figure
   * - V1
     - serious
     - The 3.3 V decoder redrawn in sg13_lv leaks 524 nA powered down at ff_1v32_85C against
       200 nA for the whole port, and kept in sg13_hv it closes a select line at only 2 of 10
       checkpoints at ss_1v08_m40C, since its hold inverters barely conduct.
     - decoder12 keeps the 3.3 V logic in sg13_hv with its hold, inputs and drivers resized for
       1.08 V. The bias block's enable switches and every park switch are sg13_hv as well.
     - ``powerdown`` at ff_1v32_85C: 0.0619 uA for the port, 3.10 nA of it in the decoder.
       ``port`` at ss_1v08_m40C, the first corner for channel changes: no checkpoint missed, no
       stray conduction with 20 and 50 ns pin edges, and likewise at the other four corners.
   * - V2
     - moderate
     - With Cc1 returned to fbr, f_u is gm1 / (pi Cc1), far above the plan's first budget, and
       the margin with rsil shorted falls to 42 to 57 degrees in a linear model.
     - Stage 1 at 16 uA with Cc1 at 2.52 pF, and f_u and the margins taken from the loop
       bench.
     - ``loop``: f_u 12.6 MHz at tt_1v2_27C in fast mode, phase margin 61.7 degrees or more in
       fast mode and 61.2 in slow mode at every corner. ``loop_rsil_shorted`` of
       benches/design12.toml at ff_1v32_m40C (``make rsil-shorted PORT=12``): phase margin
       56.9 degrees, shelf margin 48.7 degrees and gain margin 10.1 dB in fast mode, 65.2 and
       65.0 degrees and 13.7 dB in slow mode.
   * - W2
     - serious
     - With the pair and the split mirror in weak inversion at one current, the upper split
       half's source transconductance is only 1.15 to 1.3 times gm1, and the loop levels off
       near -1.2 dB instead of falling.
     - Two matched PMOS sources at n1 and at the diode side pass about 18 uA more through the
       upper halves, for a source transconductance of 3.1 to 3.5 times gm1.
     - ``loop``: the shelf margin within 6 dB reads 59.7 degrees or more at every corner (59.7 at
       ff_1v32_m40C, fast), where the row loop_shelf_margin asks 45.
   * - W3
     - moderate
     - mux12's gates nearly open at the top of the range at ss_1v08_m40C, so three off channels
       in phase give about 46 dB with 3 fF of coupling each, and a rejection bench that selects
       the middle of the range does not see it.
     - NMOS 16u and PMOS 32u at minimum length, and a rejection bench that selects 0.2, 0.35
       and 0.5 V and keeps the least.
     - ``rejection`` with 3 fF from each input to muxout in cells/daymux12.spice: 54.7 dB at
       ss_1v08_m40C (at 0.5 V), 63.4 dB at tt_1v2_27C.
   * - W4
     - low
     - Stage 3's PMOS stands across the supply powered down, and at minimum length 48 um of it
       would take the whole 200 nA.
     - The output PMOS is 60u by 0.5u, and every sg13_lv device across the supply is listed
       with its off current in the README.
     - ``powerdown_devices`` of benches/design12.toml at ff_1v32_85C: output PMOS 14.7 nA, the
       largest XM9 26.4 nA; ``powerdown`` shares: decoder 3.10, mux 2.11, bias 27.5, amplifier
       29.2 and padnet 0.03 nA.

The planted fault cc2_to_fbr of signoff/daymux12.toml returns Cc2 to fbr in a copy of
cells/rnic.spice. The port then oscillates near 12 MHz with 0.25 to 0.36 V peak to peak at
tt_1v2_27C (``signoff sim`` with the patch applied). In the clean-clone run the row pad_ripple
(at most 1 mV) catches it with 218 to 379 mV over the five corners and both modes (379 mV at
ff_1v32_m40C, fast), against under 0.00001 mV at every corner without the fault. The loop bench finds no -180 degree crossing on the
faulty loop and gives no margin, so the phase margin rows could not catch it, and the port bench
did not finish within its ten minutes.

Left open by the reviewers
--------------------------

- The subthreshold current of the decoder's input PMOS at 0.3 V below a 3.6 V supply. The
  ``powerdown`` run at ff_3v6_85C gives the whole decoder 3.47 nA of its 35 nA share.
- The headroom of the pair and the transmission gates at 0.3 and 1.5 V at ss_3v0_m40C. The
  ``loop`` run there gives 90.8 degrees and 19.6 MHz at 0.3 V in fast mode, and the ``port``
  run misses no checkpoint at any corner or crossing.
