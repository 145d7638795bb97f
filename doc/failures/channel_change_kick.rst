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

The design keeps the dummies. The pad's excursion above the span (12 to 26 mV at these corners)
is the buffer's overshoot of the new level, which the first decoder showed as well (13 to 30
mV).
