Channel-change kick and the dummy switches
==========================================

With select edges of 0.04 ns (10 to 90% at ff_3v6_m40C), an opening gate left most of its channel charge on muxout, which then
floated for the 10 to 20 ns of the break-before-make gap. At ff_3v6_m40C muxout fell by about
0.1 V before the new gate closed, and the pad dipped 202 mV below the old level. The charge that
a change moves through an input's 1 kohm is a different figure: it is mostly muxout's own
charge shared with the newly selected input, the muxout capacitance times the step between the
two levels, so the change from channel 3 (1.5 V) to channel 0 (0.3 V) is the worst.

The fix was made in two steps and each was run with the port bench
(``signoff sim signoff/daymux.toml port --corner CORNER -j 1``) at three corners. The first
decoder's figures were read from its port records by the present measure, which added the
charge and the two sides of the pad's excursion.

.. list-table::
   :header-rows: 1

   * - decoder and mux4
     - corner
     - kick_charge_pc
     - kick_in_mv
     - kick_pad_below_mv
   * - 0.04 ns edges, hold of 11.8 ns at ff_3v6_m40C
     - ss_3v0_m40C, ff_3v6_m40C, ff_3v6_85C
     - 0.0816, 0.0779, 0.0794
     - 488, 594, 481
     - 120, 202, 203
   * - turn-off edge of 3.4 ns (L 12 um pull-down and pull-up), hold of 10.8 ns
     - ss_3v0_m40C, ff_3v6_m40C, ff_3v6_85C
     - 0.0861, 0.0859, 0.0868
     - 549, 678, 552
     - 24, 29, 26
   * - the same, with half-size dummy switches on muxout
     - ss_3v0_m40C, ff_3v6_m40C, ff_3v6_85C
     - 0.1323, 0.1326, 0.1346
     - 574, 732, 605
     - 11, 9, 6

The slow turn-off edge does most of the work: the gate still conducts while its channel empties,
so the charge returns through the source. The dummies take up most of what is left on muxout
and cut the dip three times more, but they raise the charge by about half. An unselected
channel's dummy NMOS has its gate at vdd, and its dummy PMOS conducts once muxout is well above
its threshold, so the dummies add about 39 fF to muxout at 1.5 V (0.047 pC more over the 1.2 V
of the change from channel 3 to 0). The input kick grows for the same reason, and because
muxout no longer sags during the gap before the new gate closes.

The design kept the dummies at this stage. The pad's excursion above the span (12 to 26 mV at
these corners) is the buffer's overshoot of the new level, which the first decoder showed as well
(13 to 30 mV).

Slow turn-on
------------

The input kick is set by how fast the new gate shares muxout's charge with its input, not by the
charge alone, so the dummies never lowered it. Each select pair now turns on through long
devices as well (s_k's pull-up 0.6u by 12u, s_kb's pull-down 0.3u by 12u), with edges of 1.9 ns
(turn-on) and 2.8 ns (turn-off) at ff_3v6_m40C. The decoder also has the select inputs and the
longer hold of the note on the select input thresholds, which leave muxout floating for at least
10.8 ns at ff_3v6_m40C instead of 5.9 ns. The port bench at ff_3v6_m40C, channel 3 to 0 for the charge
and the input kick:

.. list-table::
   :header-rows: 1

   * - decoder and mux4
     - kick_charge_pc
     - kick_in_mv
     - kick_pad_below_mv
     - kick_pad_above_mv
   * - fast turn-on, with dummies (before)
     - 0.134
     - 733
     - 8.7
     - 39.1
   * - slow turn-on, with dummies
     - 0.137
     - 138
     - 9.0
     - 42.0
   * - slow turn-on, without dummies (first cut)
     - 0.089
     - 134
     - 48.7
     - 39.4
   * - the same, turn-off through L 24 um
     - 0.089
     - 134
     - 37.3
     - 39.5

The slow turn-on cuts the input kick five times whether the dummies are there or not. The
dummies still cut the pad's dip below the span, which is the opening gate's channel charge left
on muxout while it floats, but they add half as much again to the charge that a change moves
through an observed node. The design drops them, since that charge reaches the circuit under
observation while the dip stays on the pad, where no row bounds it. The dip is larger than the
24 to 29 mV of the runs without dummies above because muxout now floats longer and the new gate
takes over more slowly, so the buffer follows more of the sag (42.0 mV with the hold's inverters
at L 9.5 um, 48.7 mV at 12 um). A turn-off through L 24 um returned more of the channel
charge to the input (37.3 mV), but park then closed while s2 was still above vdd/2 at the EN
fall, which the port bench counts as an overlap, so it was not kept.

With that first cut at every corner (``signoff sim signoff/daymux.toml port --corner CORNER``):

.. list-table::
   :header-rows: 1

   * - corner
     - kick_charge_pc
     - kick_in_mv
     - kick_pad_below_mv
     - kick_pad_above_mv
   * - tt_3v3_27C
     - 0.088
     - 91.7
     - 43.6
     - 22.3
   * - ss_3v0_m40C
     - 0.088
     - 88.2
     - 41.0
     - 23.5
   * - ss_3v0_85C
     - 0.088
     - 62.3
     - 40.2
     - 0.9
   * - ff_3v6_m40C
     - 0.089
     - 133.8
     - 48.7
     - 39.4
   * - ff_3v6_85C
     - 0.089
     - 94.9
     - 46.8
     - 24.8

The worst input kick is on the channel 3 to 0 change at every corner, and the largest dip below
the span on the change from channel 2 to 3, where the opening gate is at 1.1 V.

Select lines beyond the rails
-----------------------------

The first cut drove each select line from an inverter of L 12 um devices whose gates took the
fast edge of the hold's output. Through their channel charge that edge reached the line: at the
turn-on of channel 2 at ff_3v6_m40C, s2 went to -1.27 V and s2b to 5.0 V before they moved the
right way, so the line's drain junctions were forward biased and the switch gates saw 1.4 V
above vdd. The same happened inside the hold, whose L 12 um inverters swung their middle node
from -1.8 to 5.5 V. Part of the slow turn-on of the first cut was this undershoot. A single long
limiter between the rail and a small switch, the first repair tried, dumped its own channel
charge into the line when the switch closed, which took s from 0.5 to 1.5 V in 70 ps.

Each select line and each stage of the hold is now a small switch at the rail with a stack of
four devices between it and the line, their gates on the rails (decoder_slow_driver). The stack
of 4 by 1.5 um gives the turn-off edge, 4 by 3 um the slower turn-on, and 4 by 4 um the hold. In
the decoder bench the largest departure of the select lines, the input stages and a hold from
the rails (rail_excursion_mv) is then 333 mV at ff_3v6_m40C and 559 mV at ff_3v6_85C.

.. list-table::
   :header-rows: 1

   * - corner
     - kick_charge_pc
     - kick_in_mv
     - kick_pad_below_mv
     - kick_pad_above_mv
   * - tt_3v3_27C
     - 0.086
     - 106.1
     - 48.7
     - 23.5
   * - ss_3v0_m40C
     - 0.086
     - 102.8
     - 44.0
     - 24.5
   * - ss_3v0_85C
     - 0.087
     - 74.5
     - 45.1
     - 9.3
   * - ff_3v6_m40C
     - 0.086
     - 148.4
     - 50.8
     - 36.9
   * - ff_3v6_85C
     - 0.087
     - 108.0
     - 51.8
     - 25.7

These are the port bench with the core extracted (``signoff sim signoff/daymux.toml port
--corner CORNER``). The input kick stays under 200 mV at every corner, and the pad still dips
44 to 52 mV below the span on a rising change while muxout floats. A shared half-size dummy pair
that conducts only in the gap would take up that charge, but it needs a gap signal from the
decoder and a port more on mux4, and it was not tried.
