Select input thresholds and slow pin edges
==========================================

The first input inverters had a PMOS of 0.3u by 4u, kept long so that a 3.3 V pin high at vdd
3.6 V would not leak, and an NMOS of 0.6u by 0.45u. Their threshold was 0.72 to 0.84 V over the
five corners, so a rising pin was seen a quarter of the way up its edge and a falling pin three
quarters of the way down. On a change between channels 1 and 2, where sel0 and sel1 move in
opposite directions, the decode then passed through channel 3 for about half the pin edge. The
hold swallowed that with 5 ns edges but not with slower ones, and an integrator may drive the
pins from a tester or a slow register with edges up to 50 ns.

The port bench and the decoder's block bench now change between channels 1 and 2 with slow and
skewed pins (20 and 50 ns edges in the port bench, 1, 20 and 50 ns in the decoder bench, the two
pins together and each 4 ns behind the other). With the first decoder and these benches at
ff_3v6_m40C:

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - first decoder
   * - port
     - stray_conduct_ns (channel 3 closed during a change)
     - 28.1
   * - port
     - stray_kick_mv (in3, never selected)
     - 353
   * - port
     - kick_pad_mv (the pad heads for channel 3's 1.5 V)
     - 439
   * - decoder
     - stray_conduct_ns
     - 26.0
   * - decoder
     - slow_skew_ns (longest decode glitch) against hold_ns
     - 33.0 against 10.8

Leakage with a 3.0 V high
-------------------------

A PMOS whose gate is on the pin has 0.6 V of drive when the pin is high at 3.0 V and vdd is at
3.6 V. Its drain current at ff_3v6_85C, W 0.3 um, source at 3.6 V and drain at 0 V:

.. list-table::
   :header-rows: 1

   * - gate
     - L 0.4 um
     - L 4 um
     - L 10 um
     - L 20 um
     - two of L 4 um in series
   * - 3.3 V
     - 20 nA
     - 0.09 nA
     - 0.03 nA
     - 0.015 nA
     - 0.04 nA
   * - 3.0 V
     - 744 nA
     - 16 nA
     - 5.9 nA
     - 2.9 nA
     - 8.0 nA

The first decoder's inputs thus leaked about 16 nA a pin with 3.0 V highs (the powerdown bench
read 0.054 uA, 51 nA of it in the decoder). A threshold near half the pin swing needs the NMOS
as weak as this PMOS, so the whole input stage is long and narrow.

Attempts
--------

- PMOS 0.3u by 20u, NMOS 0.3u by 40u, into a full-size inverter: the threshold was 1.40 V at
  ss_3v0_85C to 1.70 V at ff_3v6_m40C, but the stage was too slow. At ff_3v6_m40C the EN to on
  delay was 14.9 ns and the decode skew of 5 ns edges 7.8 ns, and with 1 ns edges 4 ns apart the
  hold let a runt through, so channel 3 closed for up to 1.8 ns (two glitches in the decoder
  bench).
- PMOS 0.3u by 8u and NMOS 0.3u by 16u into a half-size inverter (the design): the threshold is
  1.39 V at ss_3v0_85C, 1.44 V at ss_3v0_m40C, 1.54 V at tt_3v3_27C, 1.64 V at ff_3v6_85C and
  1.68 V at ff_3v6_m40C. It follows vdd by about half its change, and the hold is longest at the
  low supply, where the threshold is furthest from 1.65 V. The longest decode glitch, of 50 ns
  edges 4 ns apart, is 12.3 ns at ss_3v0_m40C and 14.0 ns at ss_3v0_85C, so the hold's two slow
  inverters went from L 9.5 to 12 um for margin at the cold corner.

A Schmitt input was not needed. With the threshold near mid-swing the glitch of a two-bit change
stays well inside the hold at every edge tried, and the hold also swallows any chatter of a slow
edge that is shorter than the hold.

The decoder bench (``signoff sim benches/design.toml decoder --corner CORNER``) with this first cut:

.. list-table::
   :header-rows: 1

   * - corner
     - stray_conduct_ns
     - skew_ns (5 ns edges)
     - slow_skew_ns
     - hold_ns
     - bbm_gap_ns
     - on_delay_ns
     - idd_off_na
     - idd_off_low_high_na
   * - tt_3v3_27C
     - 0
     - 1.96
     - 9.26
     - 32.5
     - 16.8
     - 5.42
     - 1.18
     - 1.17
   * - ss_3v0_m40C
     - 0
     - 2.26
     - 12.3
     - 30.4
     - 15.3
     - 5.03
     - 1.06
     - 1.05
   * - ss_3v0_85C
     - 0
     - 3.35
     - 14.0
     - 45.2
     - 24.2
     - 6.27
     - 1.13
     - 1.12
   * - ff_3v6_m40C
     - 0
     - 1.07
     - 5.54
     - 22.2
     - 10.8
     - 4.47
     - 1.34
     - 2.97
   * - ff_3v6_85C
     - 0
     - 1.65
     - 6.17
     - 33.9
     - 17.8
     - 5.75
     - 3.01
     - 25.4

The hold runs from a request's rise to its gate at vdd/2, so it includes the slower turn-on edge
of the note on the channel-change kick. At ff_3v6_85C the powerdown bench reads 0.0059 uA with
3.3 V highs and 0.028 uA with 3.0 V highs (``idd_low_high_ua``), of which the decoder takes
25.4 nA. The row supply_off_low_high holds the second below 0.2 uA.

Input stage beyond the rails
----------------------------

The weak input stage has about 36 fF of gate on the pin and drives only a few femtofarads, so a
1 ns pin edge coupled through its channel charge pushed its output to -2.6 V and 6.2 V at
ff_3v6_m40C (-2.9 and 6.4 V at ff_3v6_85C), where the old stage of short devices stayed within
0.3 V of the rails. A stack of shorter devices with the same ratio still left it 1.2 V beyond
the rails. The pin now reaches the stage through rhigh of 0.5 by 136 um, about 400 kohm, which
with the gates is a low-pass of about 14 ns. It delays a rising and a falling pin alike, so the
decode glitch of a two-bit change grows only a little, and it also filters pin glitches shorter
than that. With it, and with the select-line drivers of the note on the channel-change kick, the
decoder bench reads:

.. list-table::
   :header-rows: 1

   * - corner
     - stray_conduct_ns
     - skew_ns (5 ns edges)
     - slow_skew_ns
     - hold_ns
     - bbm_gap_ns
     - on_delay_ns
     - rail_excursion_mv
     - idd_off_low_high_na
   * - ss_3v0_m40C
     - 0
     - 10.6
     - 14.9
     - 32.3
     - 19.9
     - 22.2
     - not run
     - 2.31
   * - ss_3v0_85C
     - 0
     - 10.5
     - 15.8
     - 47.2
     - 28.0
     - 21.1
     - not run
     - 2.41
   * - ff_3v6_m40C
     - 0
     - 2.05
     - 6.07
     - 23.2
     - 14.1
     - 17.2
     - 333
     - 4.48
   * - ff_3v6_85C
     - 0
     - 3.00
     - 7.02
     - 35.7
     - 21.8
     - 16.5
     - 559
     - 27.2

Every run has no overlap, no glitch and no decode error. The EN to on delay grew from about 5
to 17 to 22 ns, which the wake rows do not notice (0.131 us fast and 0.781 us slow at
ff_3v6_85C). The powerdown bench at ff_3v6_85C reads 0.0079 uA with 3.3 V highs and 0.030 uA
with 3.0 V highs (``signoff sim signoff/daymux.toml powerdown wake --corner ff_3v6_85C``).
