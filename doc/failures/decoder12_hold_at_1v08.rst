The 3.3 V decoder at 1.08 V
===========================

decoder12 started as the 3.3 V decoder with its sizes kept, its devices still sg13_hv so that
the powered-down current stays low. On its block bench (``signoff sim
benches/design12_logic.toml decoder12 --corner ss_1v08_m40C``, with the cell of the 3.3 V port
renamed) it read:

.. list-table::
   :header-rows: 1

   * - figure
     - 3.3 V sizes at ss_1v08_m40C
   * - decode_errors
     - 61
   * - glitches
     - 16
   * - overlaps
     - 0
   * - skew_ns (5 ns edges)
     - 33.2
   * - slow_skew_ns
     - 37.2
   * - hold_ns
     - 88.6
   * - on_delay_ns
     - 71.8
   * - idd_off_na
     - 0.85

Every long device of the cell has about 0.3 V of overdrive at ss, 1.08 V and -40 C, against
more than 2 V at 3.0 V. The hold's stacks (four of 0.6u by 4u) and the select-line stacks (four
of L 1.5u and 3u) then barely conduct, and a select line took longer than the 0.3 us between
events to cross from 10 to 90% of vdd, so most checkpoints found the gates half way. A slow
driver of L 1.5u and 3u into 60 fF took 120 ns to fall and more than 300 ns to rise at
ss_1v08_m40C (47 and 98 ns at ff_1v32_m40C). The weak input stage (0.3u by 8u and by 16u) was
slow as well, which made the decode skew of 5 ns pin edges 33 ns.

The fix shortens the long devices and keeps the topology. The hold's stacks are four of L
1.5u, which gives 17 ns at ff_1v32_m40C and 49 ns at ss_1v08_m40C for the hold alone (two
stages and the NAND, from a request at 0.5 V). The select-line stacks are near minimum length,
and the input stage is 0.3u by 2u (PMOS) and 0.3u by 4u (NMOS). Its threshold measured 0.52 V at
ss_1v08_m40C, 0.57 V at tt_1v2_27C, 0.63 V at ff_1v32_m40C and 0.62 V at ff_1v32_85C, so it
follows vdd/2 and sits within 0.08 V of half the 1.2 V pin swing.

The block bench with this first cut and mux12 as its load (``signoff sim
benches/design12_logic.toml decoder12 --corner CORNER``):

.. list-table::
   :header-rows: 1

   * - corner
     - decode_errors
     - overlaps
     - stray_conduct_ns
     - skew_ns (5 ns edges)
     - slow_skew_ns
     - hold_ns
     - bbm_gap_ns
     - on_delay_ns
     - idd_off_na
   * - ss_1v08_m40C
     - 0
     - 0
     - 0
     - 9.66
     - 14.7
     - 59.4
     - 36.7
     - 22.2
     - 0.85
   * - tt_1v2_27C
     - 0
     - 0
     - 0
     - 3.14
     - 8.75
     - 36.0
     - 24.4
     - 14.5
     - 1.10
   * - ff_1v32_m40C
     - 0
     - 0
     - 0
     - 0.50
     - 5.00
     - 21.1
     - 14.0
     - 11.2
     - 1.44
   * - ff_1v32_85C
     - 0
     - 0
     - 0
     - 0.62
     - 4.97
     - 27.2
     - 19.3
     - 10.6
     - 3.13

No run has a glitch. The largest departure from the rails is 166 mV (ss_1v08_m40C). The
powered-down current is the larger of the pins high and every pin low (1.96 nA at
ff_1v32_85C).
