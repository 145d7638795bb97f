Rejection of the mux12 schematic
================================

The first mux12 bench, a copy of the mux4 bench on the 1.2 V levels, read a rejection of 160 to
168 dB at ss_1v08_m40C (``signoff sim benches/design12_logic.toml mux12 --corner
ss_1v08_m40C``). An operating point of the rejection copy showed why: the off sg13_lv switches
report drain-source capacitances near 1e-30 F, so in the schematic almost nothing couples an off
input to muxout. The coupling that the 3.3 V port's rejection row meets comes from the drawn
cell, whose extraction gives 0.75 fF from each input to muxout against the 3 fF that the row
allows.

The bench now places 3 fF from each input to muxout of the rejection copy, outside the cell, so
that the schematic is judged against the whole allowance. With it the first sizing (NMOS 16u,
PMOS 32u, L 0.13u) reads:

.. list-table::
   :header-rows: 1

   * - corner
     - ron_max_ohm
     - rejection at 0.2, 0.35 and 0.5 V (dB)
     - idd_off_na
   * - ss_1v08_m40C
     - 3480
     - 63.4, 62.4, 55.0
     - 0.0014
   * - tt_1v2_27C
     - 191
     - 64.5, 64.2, 63.5
     - 0.026
   * - ff_1v32_m40C
     - 90
     - 65.5, 65.4, 65.1
     - 0.037
   * - ff_1v32_85C
     - 83
     - 65.4, 65.3, 65.2
     - 2.28

The rejection falls only at the top of the range at ss_1v08_m40C, where the gate is near
threshold. Once mux12 is drawn, the bench's 3 fF should give way to the extraction.
