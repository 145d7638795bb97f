Model of a channel change
=========================

The model decoded SEL with a logistic step at 1.65 V and moved its input to the new channel
within about 2.5 ns of the SEL edge. On the transistors the decoder opens the old gate, waits
for its hold and closes the new gate through a slow edge, so the new select line passes half
the supply 26 to 34 ns after the SEL edge. The design review put the fitted model in place of
the cells in the port bench at ss_3v0_85C and found a 0.4 V channel change settling in 41.7 ns
against 75 to 83 ns. The model bench compared only input steps, and make sweeps read its
checkpoints 20 ns before the next event, 10 us after each change, so neither saw it.

Each decoded weight of the model now passes a first-order lag, and its gate switches where the
lagged weight crosses one half, tsel after the decode. The model bench runs a record of channel
changes on the transistors in each mode and searches tsel until the model's 0.8 V change
(channel 0 to 2 and back, fast mode) settles as the transistors' does on average. The 0.4 V
changes and the 1.2 V changes between channels 0 and 3, each way and in each mode, are then
compared on their 0.1% settling time from the SEL edge's mid-crossing, and the row
model_channel_change holds the worst to 15%. The delay is fitted at every run, so a reworked
decoder moves it with no edit to the model. make sweeps now checks the pad halfway through the
delay, where it must still hold the old level, and 300 ns (fast) or 2.4 us (slow) after each
change, and logs each change's settling time.

Each corner was run as ``signoff sim signoff/daymux.toml model --corner CORNER --out
build/sim/model_CORNER -j 1``, and ss_3v0_85C by ``make model CORNER=ss TEMP=85``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay
     - Worst fast change
     - Worst slow change
   * - tt_3v3_27C
     - 16.8 ns
     - 6.6% (0 to 1)
     - 11.6% (2 to 3)
   * - ss_3v0_m40C
     - 15.0 ns
     - 6.8% (0 to 1)
     - 11.1% (2 to 3)
   * - ss_3v0_85C
     - 26.6 ns
     - 25.8% (1 to 2)
     - 9.3% (2 to 3)
   * - ff_3v6_m40C
     - 11.4 ns
     - 6.7% (1 to 0)
     - 10.8% (2 to 3)
   * - ff_3v6_85C
     - 17.9 ns
     - 7.5% (1 to 0)
     - 9.8% (2 to 3)

The delay itself holds: in fast mode the 1.2 V changes agree within 4.5% and the falling 0.4 V
changes within 7.5% at every corner. The rising 0.4 V changes at ss_3v0_85C do not (17 to 26% fast). There
the transistors finish the slew 3 to 4 mV short of the new level and creep in with a time
constant of about 15 ns, while the model arrives in one step. The slow mode's rising 0.4 V
change (2 to 3) is the worst slow change at every corner for the same reason, with the model
early by 9 to 12%. An input step shows the same miss with SEL held:
the model bench's slew deck with the source stepping from 0.7 to 1.1 V, run by hand with ngspice
on both views at ss_3v0_85C, rose in 63.9 ns on the transistors and 44.2 ns on the model, and
from 0.3 to 0.7 V in 65.0 ns against 44.2 ns. The row's 0.6 to 1.1 V step rises with 0.8% of
overshoot on the transistors and passes the band early, so the model agrees there. The model's
recovery after a small rise is therefore the open part, and model_channel_change stands in the
pending list until the loop carries it.

With the decoder of slow select-line stacks and filtered pins, whose SEL-to-gate delay is about
three times longer, the delay search first ran away at ss_3v0_85C: a trial delay long enough that
the model never switched within its segment read as settled at once, so the search kept
lengthening it to 20 us and stopped. A change whose pad ends more than 20 mV from the new
channel's source now counts as unsettled, which the search reads as too slow. The bench then
reads, with this decoder (``signoff sim signoff/daymux.toml model --corner
ss_3v0_85C,ff_3v6_m40C,tt_3v3_27C``):

.. list-table::
   :header-rows: 1

   * - corner
     - channel_error_pct
     - worst fast change
     - worst slow change
   * - tt_3v3_27C
     - 13.1
     - 4.3% (0 to 1)
     - 13.1% (2 to 3)
   * - ss_3v0_85C
     - 15.3
     - 15.3% (1 to 2)
     - 9.3% (2 to 3)
   * - ff_3v6_m40C
     - 13.3
     - 3.7% (1 to 2)
     - 13.3% (2 to 3)

The miss at ss_3v0_85C shrank with the longer, gentler change but is still there, and the row
stays pending.

The first sign-off run with this decoder stopped the planted fault fast_leg_on_fastb_model: with
the fast leg switched by fastb, fast mode runs on the slow bias, its channel changes did not
settle within the 0.25 us segments of the fast record, and the bench stopped before printing
model_slew_fast, which is the row that the fault must fail. The fast segments are now as long as
the slow ones (0.7 us, and 1.3 us for the changes of 0.8 V and more), and the delay trials use
1.3 us. The fault then reads 1.49 V/us against 5 at tt_3v3_27C, and the longer record settles
the transistors' changes fully: at ss_3v0_85C channel_error_pct falls from 15.3 to 11.1%
(``signoff sim signoff/daymux.toml model --corner ss_3v0_85C``). The bench takes about 340 CPU
seconds a corner.
With the longer records the row is met at every corner: 13.5% at tt_3v3_27C, 12.1% at
ss_3v0_m40C, 11.1% at ss_3v0_85C, 13.5% at ff_3v6_m40C and 12.8% at ff_3v6_85C (``signoff sim
signoff/daymux.toml model --corner CORNER``), the worst now the slow rising 0.4 V change, and it
left the pending list.
