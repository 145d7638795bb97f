# Daymux

Daymux is an analog observation port for IHP SG13G2 radio chips. A 4:1 transmission-gate mux
picks one of four internal nodes (0.3 to 1.5 V), and a unity-gain buffer drives it off chip
through a pad into a tester's 20 pF || 100 kohm. The buffer is a two-stage amplifier with
split-length indirect compensation: Cc returns from the output to the low-impedance node between
the split devices of the NMOS mirror. A fast and a slow mode scale every branch 8:1, and the
port wakes from power-down within about 1 us. It runs from one 3.0 to 3.6 V supply, with a
10 uA bias current from the tester.

## Block diagram

```
 in0..in3 --1k-- mux4 --muxout--> core (+)                 pad
                  ^                core out --fb--+-- padnet (rsil) --o-- ESD, bond C,
                  |                core (-) <-----+                      20 pF || 100k
 sel1, sel0 --> decoder --s0..s3, park
 en, mode   --> decoder --on, fast--> bias <-- ibias (10 uA, 100 pF of pin and cable)
                                       +--> vbp to the tail and the output source
                                       +--> park switches on x, g, a, out
```

| cell | file | contents |
|---|---|---|
| decoder | cells/decoder.spice | pin inputs behind series resistors with their thresholds near half the pin swing, 2-to-4 decode gated by en, break-before-make by a rising-edge hold, select-line drivers with slow turn-off and slower turn-on edges, drivers for on and fast |
| mux4 | cells/mux4.spice | four transmission gates and a park NMOS on muxout; drawn in layout/mux4.py |
| bias | cells/bias.spice | ibias diode (kept conducting), mode legs into the vbp diode, park switches, out pull-down, a clamp on x referred to a copy of M6 in slow mode; drawn in layout/bias.py |
| core | cells/core.spice | PMOS pair, split-length NMOS mirror, PMOS tail, NMOS common-source output with PMOS source, Cc 1.73 pF; drawn in layout/core.py |
| padnet | cells/padnet.spice | rsil of about 100 ohm to the pad, gate-off clamps on out; drawn in layout/padnet.py |
| daymux | cells/daymux.spice | daymux_open (loop cut at fb and inn, for the loop bench) and daymux, with supply straps and the estimated wire loads of the routes between blocks |

| view | file | contents |
|---|---|---|
| behavioural model | model/daymux.va | Verilog-A model of the whole port with the pins of daymux, compiled by OpenVAF and fitted at each corner by model/fit.py |
| control RTL | rtl/daymux_ctrl.sv | a clocked decode with the transistor decoder's truth table, for a chip that drives the port from its own clock |
| flow | flow/run.sh | the RTL through the kit's OpenROAD flow at its slow and fast corners |

## Results

Figures from `make test` in a clean clone on 2026-12-26, on commit 9fd985b (`signoff run` on
signoff/daymux.toml and on the four configurations of the drawn blocks, all SIGNOFF PASS), worst over the five
corners (typical, slow at -40 and 85 C, fast at -40 and 85 C) and, where a row has them, both
modes, the three input levels and 30 mismatch samples. Every row runs the core, mux4, bias and
padnet from their extractions (Magic, capacitance only) and only the decoder's static gates from
their schematic, so the from column reads "extracted blocks". The sign-off's own table labels
these rows "on the schematic", since the decoder stays schematic; its notes name the decoder
alone as simulated from SPICE. The estimated wire loads in cells/daymux.spice are for the
routes between blocks. The datasheet, doc/datasheet.md, is written from the same run by `make
datasheet` and gives every figure with its source.

| row | limit | figure | worst at | from |
|---|---|---|---|---|
| function_typical: port checkpoints missed | at most 0 | 0 | tt_3v3_27C | extracted blocks |
| function: port checkpoints missed, every corner | at most 0 | 0 | every corner | extracted blocks |
| bandwidth_fast | at least 8 MHz | 14.1 MHz | ss_3v0_85C | extracted blocks |
| bandwidth_slow | at least 1 MHz | 4.31 MHz | ss_3v0_85C | extracted blocks |
| phase_margin_fast (worst 0 dB crossing) | at least 55 deg | 84.3 deg | ff_3v6_85C | extracted blocks |
| phase_margin_slow (worst 0 dB crossing) | at least 55 deg | 85.6 deg | ff_3v6_85C | extracted blocks |
| settle_rise (0.1%) | at most 300 ns | 67.0 ns | tt_3v3_27C | extracted blocks |
| settle_fall (0.1%) | at most 300 ns | 78.2 ns | ss_3v0_85C | extracted blocks |
| wake_fast | at most 1.5 us | 0.143 us | ss_3v0_m40C | extracted blocks |
| wake_slow | at most 8 us | 0.910 us | ss_3v0_85C | extracted blocks |
| supply_fast | at most 0.75 mA | 0.403 mA | tt_3v3_27C | extracted blocks |
| supply_slow | at most 0.1 mA | 0.0525 mA | tt_3v3_27C | extracted blocks |
| supply_off | at most 0.2 uA | 0.0076 uA | ff_3v6_85C | extracted blocks |
| offset (mean plus or minus 3 sigma, 30 samples) | -15 to 15 mV | 8.59 mV | ss_3v0_85C, fast | extracted blocks |
| channel_rejection at 10 MHz | at least 50 dB | 72.0 dB | ss_3v0_85C | extracted blocks |
| bandwidth_fast_stretch (stretch) | at least 15 MHz | 14.1 MHz, missed | ss_3v0_85C | extracted blocks |
| loop_gain_stretch (stretch) | at least 70 dB | 51.3 dB, missed | ss_3v0_85C, 0.3 V, fast | extracted blocks |
| model_agreement: 0.1% settling of the fast 0.6 to 1.1 V step, model against transistors | at most 15% | 11.3% | ss_3v0_85C | model against extracted blocks |
| logic_bench: failed checks of the RTL bench | at most 0 | 0 | no corner | RTL in Icarus |
| logic_reset: outputs unknown in the reset test | at most 0 | 0 | no corner | RTL in Icarus |
| flow_setup_slack | at least 0 ns | 15.17 ns | slow corner of the flow | routed layout |
| flow_hold_slack | at least 0 ns | 0.116 ns | fast corner of the flow | routed layout |
| flow_route_violations | at most 0 | 0 | no corner | routed layout |

Our own configuration adds these rows, from the same run:

| row | limit | figure | worst at |
|---|---|---|---|
| ibias_held_powered_down: ibias pin while powered down | at least 0.5 V | 0.737 V | ff_3v6_85C |
| loop_shelf_margin: least phase margin where the loop gain is above -6 dB | at least 45 deg | 61.6 deg | ff_3v6_m40C, slow |
| step_overshoot_slow: overshoot of the 0.6 to 1.1 V step, slow mode | at most 5% | 0.00003% | ff_3v6_85C |
| model_slew_fast: fitted fast-mode slew rate, lesser of rising and falling | at least 5 V/us | 14.1 V/us | ss_3v0_85C |
| model_agreement_slow: 0.1% settling of the slow 0.6 to 1.1 V step, model against transistors | at most 15% | 2.46% | ff_3v6_m40C |
| lu_b: farthest point of an N+ area outside a well from a substrate tie, every drawn block | at most 20 um | 9 um | drawn core (mux4 6, bias 6.9, padnet 1.8 um) |
| stray_conduction: time that a channel other than the old and the new one conducts during a change | at most 0.5 ns | 0 ns | every corner |
| supply_off_low_high: powered down with SEL and MODE high at 3.0 V | at most 0.2 uA | 0.030 uA | ff_3v6_85C |
| model_channel_change: 0.1% settling of the 0.4 and 1.2 V channel changes, model against transistors | at most 15% | 13.5% | ff_3v6_m40C |

The bound of model_slew_fast comes from the settling row: a 0.5 V step that slews at 5 V/us
takes 100 ns, which leaves two thirds of the 300 ns to linear settling. In slow mode a clamp in
bias holds x at the gate voltage of a copy of M6 while the pad slews, so M6 is at its threshold
when the pad arrives and the slow step no longer overshoots. The clamp's leakage at rest lowers
the slow-mode DC loop gain (55.0 dB at worst, ff_3v6_m40C). In fast mode the clamp is open, and
the fast step overshoots 0.88 to 7.73% (ff_3v6_m40C), which no row bounds and the datasheet
gives at every corner with its cause.

Each drawn block has its own configuration of kind analog, at tt_3v3_27C, ss_3v0_85C and
ff_3v6_m40C, with one row on the block alone. Each ends SIGNOFF PASS in the run above: DRC with
the kit's main and maximal decks finds no error, and LVS (Magic and netgen) matches.

| block | configuration | area | LVS | extracted wiring | own row | figure, worst |
|---|---|---|---|---|---|---|
| core | signoff/core.toml | 4539 um2 | 10 devices, 9 ports | 224 fF | phase margin in unity gain with bias and padnet, each mode, at least 55 deg | 86.2 deg (ff_3v6_m40C, fast) |
| mux4 | signoff/mux4.toml | 335 um2 | 9 devices, 16 ports | 24.3 fF | isolation of the three off channels in phase at 10 MHz into the pair gate's load, at least 55 dB | 69.7 dB (ss_3v0_85C); 71.9 at tt_3v3_27C, 73.2 at ff_3v6_m40C |
| bias | signoff/bias.toml | 1640 um2 | 19 devices, 12 ports | 96.2 fF | fast to slow current ratio of the vbp diode, 7 to 9 | 7.96 (7.956 to 7.965) |
| padnet | signoff/padnet.toml | 714 um2 | 3 devices, 4 ports | 24.2 fF | DC resistance from out to pad with the clamps in place, 60 to 140 ohm | 134.6 ohm (ss_3v0_85C); 100.4 at tt_3v3_27C, 68.8 at ff_3v6_m40C |

The sign-off plants five faults in copies of the project, and each is caught. The two bias
faults patch layout/bias.py and cells/bias.spice alike and redraw the blocks, so the rows see
them through the extraction:

| fault | slip | caught by |
|---|---|---|
| park_x_at_vdd | the park switch of x has its source on vdd | supply_off, 120 uA |
| fast_leg_on_fastb | the fast bias leg switched by fastb | supply_slow, 0.414 mA |
| fast_leg_on_fastb_model | the same patch, seen through the fitted model | model_slew_fast, 1.44 to 1.56 V/us at every corner |
| break_before_make_dropped | the RTL closes the new gate on the edge that opens the old one | logic_bench, 427475 failed checks |
| cc_to_x (signoff/core.toml) | Cc's top plate strapped to x in layout/core.py | LVS |

### Channel change

At a SEL change the decoder opens the old gate before the new one closes. Each pin reaches a
weak input stage through about 400 kohm of rhigh, and the stage switches near half the 3.3 V pin
swing (1.39 V at ss_3v0_85C to 1.68 V at ff_3v6_m40C), so a rising and a falling pin are seen at
the same point of their edges and the decode glitch of a two-bit change stays inside the hold
with pin edges from 1 to 50 ns. Each select line is driven through stacked current limits: it
turns off in 3.6 to 6.6 ns and on in 7.7 to 15 ns (10 to 90%, ff_3v6_m40C to ss_3v0_85C), so
the opening gate's channel charge returns through its own input and the new gate shares
muxout's charge with its input gradually. The new gate closes after a hold of 23 to 47 ns, which
leaves muxout floating for 14 to 28 ns. mux4 has no dummy switches.

The port bench prints the charge that a change moves through an input's 1 kohm source
(kick_charge_pc), the input's largest departure from its source (kick_in_mv), how far the pad
leaves the span between its settled levels (kick_pad_mv), and, on changes between channels 1
and 2 with pin edges of 20 and 50 ns, together and 4 ns apart, the time that a channel other
than the old and the new one conducts (stray_conduct_ns, held under 0.5 ns by our own row) and
the largest kick on such a channel's input (stray_kick_mv). From the run above:

| corner | charge injection | input kick | pad below the span | other channel conducting | kick on another channel's input |
|---|---|---|---|---|---|
| tt_3v3_27C | 0.063 pC | 101 mV | 44 mV | 0 ns | 0.89 mV |
| ss_3v0_m40C | 0.061 pC | 98 mV | 44 mV | 0 ns | 0.92 mV |
| ss_3v0_85C | 0.061 pC | 71 mV | 42 mV | 0 ns | 0.63 mV |
| ff_3v6_m40C | 0.065 pC | 142 mV | 46 mV | 0 ns | 1.23 mV |
| ff_3v6_85C | 0.066 pC | 104 mV | 44 mV | 0 ns | 0.85 mV |

The worst charge and input kick are on the change from channel 3 (1.5 V) to channel 0 (0.3 V),
whose input takes most of muxout's own charge. On a rising change the pad first dips 42 to 46 mV
below the old level, because the opening gate leaves part of its channel charge on muxout while
it floats. A shared dummy pair that conducts only in the gap would take that up, but it needs a
gap signal and a port more on mux4, and it was not tried. The runs before and after each change
are in the failure notes on the channel-change kick and on the select input thresholds.

The design review and its runs are in doc/design_review.rst, and the design failures met so far
in doc/failures/.

## Model

model/daymux.va is written one line a pole, zero or limit, from continuous-time constructs only
(no cross, timer, transition, idtmod or absdelay), and every parameter has a fast and a slow
value blended by a smooth MODE level.

| part | model |
|---|---|
| channel select | each channel's decode from the SEL levels at 1.65 V passed through a first-order lag, the channel's weight switching where the lag crosses one half, tsel after the decode |
| enable | a bias state that follows EN through a lag whose time constant moves smoothly from the power-down time (EN low) to the wake time (EN high) of the mode |
| first stage | gm1 into n1 with the dominant pole, limited by tanh at the falling slew current, input offset added at the input |
| windup | a bound on how far n1 may lead the output stage while the output slews up |
| second stage | a pole pair (p2, q2) from n1 to the output, the rising slope limited to the output source's current into the load, and the left-half-plane zero z1, which adds the output's slope over its frequency |
| load | the tester's capacitance cload: the rising slew scales with (cfit + cout) / (cload + cout), and p2 and q2 with its square root, where cfit is the fixture's 20 pF and cout the rest of the output's capacitance from the nodal model |
| output | a node clamped smoothly to the fitted swing, fed back ahead of rsil, and a pull-down to vss when the bias state falls |

The model bench (`model`, a command bench of signoff/daymux.toml) simulates the port with the
extracted blocks at the corner and fits every parameter from those runs:

| parameter | from |
|---|---|
| a0, p1 | the closed-loop AC response at 1.0 V input, where the loop gain is above 20 |
| p2, q2, z1 | the loop gain T / (1 - T) of the same response from 0.2 to 10, fitted with f_u within bounds; a parameter at a bound stops the bench |
| sr_up, sr_down | 30 to 70% of the 0.3 to 1.5 V step on the transistors |
| vwind | searched so that the model's 0.3 to 1.5 V rise meets the transistors' 0.1% settling time and overshoot together |
| swing_low, swing_high | a DC sweep of the input from 0 to vdd |
| vos, rsil | the settled levels before EN falls, at 1.0 V |
| rpd | the pad at 0.3 V while it discharges |
| tau_wake, tau_off | searched until the model's wake and power-down at 1.0 V meet the transistors' within 0.5%, or at the nearer side where the model's wake time jumps |
| tsel | searched until the model's fast 0.8 V channel change (channel 0 to 2 and back) settles as the transistors' does on average |
| cout | the fb and pad capacitance of the nodal model at the operating point, less the tester's |

It writes build/model/PLACE.params (the corner's name at the temperature it ran at) with the
small-signal values of the core at its operating point, builds the nodal model of the loop from
the same operating point (model/nodal.py, whose poles and zeros the datasheet gives), then runs
the model and the transistors on the 0.6 to 1.1 V step in each mode, on the step row's own deck,
and prints settle_error_pct and settle_error_slow_pct. It then runs a record of channel changes
on both views in each mode, fits tsel on the fast 0.8 V change, and compares the 0.4 V changes
and the 1.2 V changes between channels 0 and 3, each way, from the SEL edge's mid-crossing to
the 0.1% band (channel_error_pct, held to 15% by our own row model_channel_change). Last it runs
the step row's deck with 10 and 30 pF in place of the tester's 20 pF on both views
(load_error_10pf_pct and load_error_30pf_pct, printed only). Its runs on the transistors depend
on nothing that it fits, so it starts them all at once and runs two at a time while it goes on
with the model's. At ss_3v0_85C alone on the machine it takes 3.7 minutes and 470 CPU seconds,
most of them in the channel records, whose fast segments are as long as the slow ones, so that
the transistors' changes settle fully (failure note on the model's channel delay).

The figures below are from the same clean-clone run as the results above.

- The fast step agrees within 2.7 to 11.3% (worst ss_3v0_85C) and the slow step within 1.8 to
  2.5% over the five corners. The fast figure at ss_3v0_85C rests on a few fF of x (failure note
  on x in the drawn bias block).
- The channel changes agree within 12.3 to 13.5%, the worst the slow rising 0.4 V change from
  channel 2 to 3, which the model makes early, at every corner but ss_3v0_85C, where the fast
  one from channel 1 to 2 is worst. The fitted delay is 41 to 77 ns.
- Against the transistors the fast step agrees within 2.0 to 7.4% at 30 pF at every corner, and
  within 2.9 to 5.0% at 10 pF at the tt and ss corners. At 10 pF the ff corners miss by 11.4%
  (ff_3v6_85C) and 18.3% (ff_3v6_m40C), so the model holds from 20 to 30 pF at every corner
  and down to 10 pF at the tt and ss corners, with the tester's 100 kohm.
- The wake at 1.5 V input, which the fit does not use, is compared and printed as well. The
  model wakes 13.2 to 17.0% early in fast mode and 1.8 to 2.8% early in slow mode. The fast
  figure grew from 5 to 10% when the EN pin gained its input filter, whose delay of about 15 ns
  the model's lag takes up only at the 1.0 V of the fit.
- The zero lies at 83 to 163 MHz in fast mode (587 MHz at ff_3v6_85C) and 13 to 29 MHz in slow
  mode. The pair lies at 127 to 196 MHz with a Q of 0.66 to 0.81 in fast mode, and at 19 to
  27 MHz with a Q of 0.93 to 1.06 in slow mode.
- The compact core arrives at the end of a fast rising step with less overshoot than before,
  and fitted from 0.3 to 10 the model missed the fast step by 30% at ss_3v0_85C. The band was
  widened to 0.2 (failure note on the model fit on the compact core).

`make sweeps CORNER=tt` runs the model alone from the parameters of the corner and temperature
it is given (fixed seed 1) and refuses a missing file with the command that makes it. Run in
the clean clone of 2026-12-25 after `make test`, from that run's fit at tt_3v3_27C, every record
passed. It was not run again after the fit's runs on the transistors took longer time steps
(failure note on the sign-off run time), which moved the fitted agreement at tt_3v3_27C to 4.85%
fast, 1.93% slow and 13.4% on the channel changes:

- the fit's agreement with the transistors, printed beside the records (the sign-off's rows judge
  it): 4.76% fast, 1.94% slow and 13.3% on the channel changes
- the DC transfer from 0.3 to 1.5 V in 1 mV steps in each mode: 1201 of 1201 points within
  20 mV, worst 1.93 mV
- 200 random SEL, EN and MODE events over 2 ms: 201 of 201 checkpoints met, 24 of 24 channel
  changes and 4 of 4 toggles made
- each channel change of that record checked halfway through the fitted delay (still within
  20 mV of the old level, 28 ns after SEL) and after it: 61 of 61, settling 116 to 164 ns
  fast and 293 to 949 ns slow
- every step between the levels of a 0.1 V grid: 156 of 156 in each mode, slowest fast-mode
  settling 111.7 ns against 300 ns

## Control logic

rtl/daymux_ctrl.sv is the clocked version of the transistor decoder. Each of sel, en and mode
passes two flip-flops before the decode, and the logic resets asynchronously into the
powered-down state.

| output | steady state | sequence |
|---|---|---|
| gate[3:0] | gate k closed when en and sel = k | a gate no longer requested opens on the next edge; a new gate closes only after one clock with every gate open and park released |
| park | high when en is low | engages one clock after every gate is open, and is released one clock before a gate closes |
| on | en | |
| fast | mode, passed whatever en is, as the decoder does | |
| reset | every gate open, park high, on and fast low | |

rtl/daymux_ctrl_tb.sv checks it against a reference decode written in the testbench. Every
input bit changes at its own random phase of the clock. The bench runs every settled request
through every pair of one-clock requests to every final one, then random requests with random
resets, and counts failures of the truth table, of break-before-make and of the powered-down
state. A metastable case makes each input's first flop unknown through the next edge, in every
state, and settles the second flop either way (131072 cases). The design counts 0 failures, and
a copy that decodes straight from the first flops counts 618066. rtl/daymux_ctrl_reset_tb.sv
starts Icarus with every input unknown, drives known inputs a setup time before rst_n is
released, and counts outputs unknown at the release and after the first clock edge. `sh
rtl/check.sh` runs both, and it is the rtl command bench of signoff/daymux.toml.

flow/run.sh puts the RTL through the kit's OpenROAD-flow-scripts (ihp-sg13g2) on the platform's
own track and routing scripts, with CORNERS slow and fast, a 5% derate early and late and a
20 ns clock, and prints the worst setup and hold slack and the router's violation count. The
SDC sets a false path from sel, en and mode, whose first flops are the synchronisers. The die is
145 by 145 um with a core of 105 by 102 um (the power ring needs 100 um), holding 53 cells, 15 of
them flip-flops. The run takes about a minute.

## Layout

Every analog block is drawn from the kit's PCells by a short script of its own (layout/core.py,
mux4.py, bias.py and padnet.py). The scripts share layout/draw.py, which places a PCell where a
script says and draws straight straps, and routes nothing by itself. Only the decoder's static
gates stay schematic. `make layout` draws all four and writes the pictures below.

![The drawn core](doc/core_layout.png)

The core (80.1 by 56.7 um, 4539 um2) has the output source and the tail in the bottom row, with
the tail at the centre of the output source's fingers. The split mirror lies above them, with M6
in a ring of substrate ties at its left end, and the pair sits directly over the mirror in a
two-row common centroid in its own n-well, inside a ring of ties, so x and g run only from the
mirror to the pair. Cc stands beside the mirror and the pair. The mirror's two sides are
interdigitated in units of two stacked finger pairs, and a gate-off finger at each end of its
diffusion keeps the end units away from the diffusion's edge. The extraction puts 17.2 fF of
wiring on x (33 fF in the first floorplan, 15 fF aimed at). Every other dummy sits on its own
diffusion with its terminals on its supply.

![The drawn mux4](doc/mux4_layout.png)

mux4 (16.7 by 20.0 um) has its NMOS switches in one row, two to a diffusion around a shared
muxout contact, with the park switch at the end and a dummy at each end, and the PMOS switches
in the row above. muxout runs on one Metal2 strap between two vss shields in the gap between the
rows, and the select lines leave at the outer edges only (s and park at the bottom, sb at the
top). The four inputs enter from the top on alike Metal3 lines. The extraction gives 0.75 to 0.76 fF
from each input to muxout, against the 3 fF that the isolation row allows.

![The drawn bias](doc/bias_layout.png)

bias (63.3 by 25.9 um) has the ibias diode and its legs in one row of 2u by 2u units in the order
BBBDDABDDBBB (D the diode, A the slow leg, B the fast leg), so the diode and the eight leg units
share the row's centre, with a dummy at each end and the mode and enable switches beyond. The
park switches and the clamp devices share the NMOS row above, and the vbp diode's two units sit
in the PMOS row in their own well with the clamp leg's source between them. x is reached from
above on a short strap over its two devices, so the block adds 0.6 fF to x (failure note on x in
the drawn bias block).

![The drawn padnet](doc/padnet_layout.png)

padnet (63.2 by 11.3 um) has rsil as one straight body from pad to out, its heads as the PCell
draws them, on landings of 7 by 7 cuts a via layer. A Metal2 strap 4 um wide runs from the out
landing over the drains of both clamps. The NMOS clamp sits in a full ring of substrate ties and
the PMOS clamp in its own n-well.

The kit's DRC deck, which the sign-off runs with recommended rules on, holds the specification's
wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f and TM2.bR) at the specification's values, so
we write no second checker for them. The deck's LU.b is weaker than the specification's: it
flags an N+ area only when no part of it lies within 20 um of a substrate tie, so a long area
with a tie at one end passes. layout/latchup.py therefore measures the distance from every point
of every N+ area outside a well to the nearest tie, and the row lu_b holds it to 20 um. The
bench stands in signoff/daymux.toml and measures all four blocks, because the sign-off takes a
command bench in a configuration of kind analog only when it reads the extracted netlist.

## The 1.2 V port

The 1.2 V port is Daymux for chips without a 3.3 V rail. It runs from 1.08 to 1.32 V on sg13_lv
devices, with its control pins in a 1.2 V domain that stays at 1.2 V while vdd moves, and it
keeps the pins of daymux. At 1.2 V a cascode does not fit, so the buffer, rnic, is a
three-stage amplifier with reversed nested indirect compensation (Saxena and Baker, Indirect
Compensation Technique for Low-Voltage CMOS Op-amps, section IV). Both compensation currents
return into the split-length load of the first stage: Cc1 from out to fbr, the output side of the
split mirror, and Cc2 from n2 to fbl, its diode side.

```
 in0..in3 --1k-- mux12 --muxout--> rnic (+)                                    pad
                  ^                stage 1 --n1--> stage 2 --n2--> stage 3 --out--+-- padnet (rsil) --o
 sel1, sel0 --> decoder12          Cc2: n2 --> fbl      Cc1: out --> fbr          |
 en, mode   --> decoder12          rnic (-) <-------------------------------------+
                  +--on, fast--> bias12 --> vbp to every stage, park switches, out pull-down
```

| cell | file | contents |
|---|---|---|
| decoder12 | cells/decoder12.spice | the 3.3 V decoder's logic and break-before-make in sg13_hv, its hold, inputs and drivers resized for 1.08 V |
| mux12 | cells/mux12.spice | four sg13_lv transmission gates (NMOS 16u, PMOS 32u, both 0.13 um long) and an sg13_hv park NMOS |
| bias12 | cells/bias12.spice | ibias diode, mode legs 8:1 into the vbp diode, sg13_hv enable and park switches, out pull-down |
| rnic | cells/rnic.spice | PMOS pair into a split-length NMOS mirror with extra sources through the upper halves, PMOS differential stage 2, class-AB stage 3, Cc1 of 2.52 pF and Cc2 of 4.5 pF |
| padnet | cells/padnet.spice | the 3.3 V port's cell, unchanged |
| daymux12 | cells/daymux12.spice | daymux12_open (loop cut at fb and inn) and daymux12, with supply straps and estimated wire loads |

Input and output span 0.2 to 0.5 V. The top is set by the first stage: an sg13_lv PMOS pair needs
a source-gate voltage near 0.45 V at ss and -40 C, and its tail 0.1 V more, so at 1.08 V the pair's
gates can go no higher than about 0.53 V. At the bottom the output NMOS has only 0.2 V across it,
which costs loop gain in fast mode (76.0 dB at 0.2 V against 78.1 dB at 0.35 V at tt_1v2_27C). The port uses the static decoder12, like the 3.3 V port's
transistor decoder; the control RTL serves a chip that drives the 3.3 V port from its own clock.

signoff/daymux12.toml holds the port's rows, our own, at its five corners (tt_1v2_27C,
ss_1v08_m40C, ss_1v08_85C, ff_1v32_m40C and ff_1v32_85C) beside the locked configuration of the
3.3 V port. Its benches are the decks of benches/daymux12/ on a fixture of their own (the kit's
ESD diodes on a 1.2 V pad ring, 0.5 pF of bond, 20 pF || 100 kohm, 1 kohm sources, 10 uA into
ibias with 100 pF on it), read by the scripts of measure/. Every block is simulated from its
schematic, and the routes between blocks carry the estimated wire loads of cells/daymux12.spice,
3 fF from each input to muxout among them.

The figures below come from `signoff run signoff/daymux12.toml` in the clean-clone run of
`make test` of the results above (2026-12-26, commit 9fd985b, SIGNOFF PASS), every block on its
schematic. They are the worst over both modes and the three input levels where a row has them.

| row | limit | tt_1v2_27C | worst of the five corners | at |
|---|---|---|---|---|
| function_typical, function: port checkpoints missed | at most 0 | 0 | 0 | every corner |
| stray_conduction | at most 0.5 ns | 0 ns | 0 ns | every corner |
| bandwidth_fast | at least 8 MHz | 17.1 MHz | 11.9 MHz | ss_1v08_85C |
| bandwidth_slow | at least 1 MHz | 2.85 MHz | 1.93 MHz | ss_1v08_85C |
| phase_margin_fast (every 0 dB crossing) | at least 55 deg | 64.5 deg | 61.7 deg | ff_1v32_m40C |
| phase_margin_slow (every 0 dB crossing) | at least 55 deg | 66.9 deg | 61.2 deg | ss_1v08_m40C |
| loop_shelf_margin (within 6 dB), each mode | at least 45 deg | 64.4 deg | 59.7 deg | ff_1v32_m40C, fast |
| settle_rise, 0.25 to 0.45 V (0.1%), fast | at most 300 ns | 153 ns | 209 ns | ss_1v08_85C |
| settle_fall, 0.45 to 0.25 V (0.1%), fast | at most 300 ns | 138 ns | 190 ns | ss_1v08_85C |
| wake_fast, to 1 mV at 0.35 V | at most 1.5 us | 0.239 us | 0.319 us | ss_1v08_m40C |
| wake_slow, to 1 mV at 0.35 V | at most 8 us | 1.25 us | 1.97 us | ss_1v08_m40C |
| supply_fast | at most 0.75 mA | 0.243 mA | typical only | |
| supply_slow | at most 0.1 mA | 0.0340 mA | typical only | |
| supply_off | at most 0.2 uA | | 0.0619 uA | ff_1v32_85C |
| offset at 0.35 V (mean plus or minus 3 sigma, 30 samples) | -15 to 15 mV | 8.70 mV, fast | typical only | |
| channel_rejection at 10 MHz, 0.2, 0.35 and 0.5 V | at least 50 dB | 63.4 dB | 54.7 dB | ss_1v08_m40C, 0.5 V |
| loop_gain, DC, 0.2 to 0.5 V, each mode | at least 70 dB | 76.0 dB | 70.8 dB | ff_1v32_85C, slow |
| pad_ripple, peak to peak with the input held | at most 1 mV | under 0.00001 mV | under 0.00001 mV | every corner |

The DC loop gain has the least margin, at 85 C on the fast process, where the output-side upper
half of the split mirror has little voltage across it. Stage 2 is therefore unbalanced on
purpose: its n1 device is wider and shorter than its mg device, so the loop holds n1 35 to 85 mV
above mg, which lifts that half out of triode (failure note on the RNIC DC loop gain). The same
imbalance leaves a systematic offset, 4.3 mV in fast mode and 2.3 mV in slow mode at tt_1v2_27C
(the means of the 30 samples). The fast step overshoots 12 to 15%, which no row bounds. The
offset is run with mismatch at the typical corner only, and the rows of supply current are
bounded there.

Powered down at ff_1v32_85C the port draws 0.0619 uA. These sg13_lv devices stand across the
supply there, with their drain currents from `signoff sim benches/design12.toml powerdown_devices
--corner ff_1v32_85C`:

| device | where | off current |
|---|---|---|
| XM9 (NMOS 2u by 1u) | rnic, drain on pg at vdd, gate on the parked stage 2 load | 26.4 nA |
| XMP (PMOS 60u by 0.5u) | rnic output, gate pg at vdd, out pulled low | 14.7 nA |
| XMT2 (PMOS 40u by 1u) | rnic stage 2 tail, gate vbp at vdd | 5.6 nA |
| XMSL, XMSR (PMOS 32u by 2u) | rnic split-half sources, gate vbp at vdd | 2.3 nA each |
| XMT (PMOS 16u by 1u) | rnic stage 1 tail, gate vbp at vdd | 2.2 nA |
| XP0 to XP3 (PMOS 32u by 0.13u) | mux12, wells at vdd over inputs of 0.2 to 0.5 V | 2.1 nA for the four (the mux share) |

The powerdown bench reads each block's share from its supply strap: decoder 3.10 nA, mux 2.11 nA, bias 27.5 nA, amplifier 29.2 nA and padnet 0.03 nA. XM9's current
enters through the park switch of pg, so it counts in the bias share.

The planted fault cc2_to_fbr returns Cc2 to fbr in a copy of cells/rnic.spice. The inner loop
then has positive feedback, and the port oscillates near 12 MHz with 0.25 to 0.36 V peak to peak
at tt_1v2_27C. The loop bench finds no -180 degree crossing there, so it reads no margin, and
the port bench does not finish within its ten minutes. The row pad_ripple, the peak-to-peak pad
voltage with the input held, catches it: 218 to 379 mV over the five corners and both modes in
the clean-clone run.

`make sim PORT=12 CORNER=ss TEMP=-40 MODE=fast` runs the 1.2 V port's port bench at
ss_1v08_m40C and plots it, and `make rsil-shorted PORT=12` runs its loop bench with rsil shorted
(benches/design12.toml). CORNER is then tt, ss or ff at 1.2, 1.08 or 1.32 V.

## Commands

| command | what it does |
|---|---|
| `make sim CORNER=ss TEMP=-40 MODE=fast` | runs the whole port on transistors at one corner and plots the pad and inputs; `PORT=12` runs the 1.2 V port |
| `make layout` | draws the core, mux4, bias and padnet into build/layout/, prints each one's area and writes doc/BLOCK_layout.png |
| `make extract` | extracts each drawn block (`signoff extract`) and prints its wiring capacitance by net |
| `make model CORNER=ss TEMP=-40` | fits the Verilog-A model at one corner and temperature and prints its parameters and the agreement |
| `make sweeps CORNER=ss TEMP=-40` | runs the long records on the model alone from that fit and logs every result to build/sweeps/ |
| `make datasheet` | writes doc/datasheet.md from the last sign-off records, refusing a missing, failed or partial one |
| `make rtl` | runs the control RTL's self-checking bench and reset test in Icarus (`sh rtl/check.sh`) |
| `make flow` | puts the control RTL through the kit's OpenROAD flow and prints its slack and route violations (`sh flow/run.sh`, about a minute) |
| `make test` | runs the tests beside the drawing of the blocks, the model's build and `signoff run` on each configuration, then writes the datasheet |

CI (`.ci/run`) checks the tools, installs the Python packages and calls `make test`, which ends
by printing the pending list. CI aims at 30 minutes on 8 cores. The fault fast_leg_on_fastb_model reruns only the fit's fast slew
rate (the bench model_slew) at every corner, not the whole fit. The sign-off starts command
benches after the runs of the decks, so the model's fit starts its runs on the transistors
ahead, two at a time, to fill the cores at the end of the run. signoff/daymux12.toml runs first;
signoff/daymux.toml starts as soon as its rows have ended, beside its faults, which use two
cores. Their lines are printed as they come, each after its configuration's name. The tests
and the four blocks' configurations run beside them from the start. Every configuration
runs, and `make test` fails if any of them fails. The clean-clone run of the results above
took 29.0 minutes on the 8 cores of the machine, otherwise idle; two more took 28.2 and 26.3
minutes (failure note on the sign-off run time).
CORNER is tt, ss or ff (at 3.3, 3.0 or 3.6 V, or with PORT=12 at 1.2, 1.08 or 1.32 V), TEMP runs from -40
to 85 C, and MODE is fast or slow, with tt, 27 and fast as defaults. A CORNER and TEMP that name
a corner of the port (ss and -40 is ss_3v0_m40C, or ss_1v08_m40C with PORT=12) run that corner;
any other TEMP moves the process's 85 C corner with `--at temp=`. PORT is 33, the default, or 12;
make model, sweeps and blocks run the 3.3 V port only. Without TEMP, make sweeps takes the one fitted locked corner of
CORNER's process and says which, and it refuses when none or more than one has been fitted. make
sim, model, blocks, rsil-shorted and crossings of the 3.3 V port draw a block first if its GDS is
missing or older than its script or layout/draw.py.

Three more targets serve the design work: `make blocks` runs the amplifier, decoder and mux4
benches of benches/design.toml, `make rsil-shorted` runs the loop bench with rsil shorted, and
`make crossings` runs the shortest benches at the crossing corners (ss_3v0_m40C, ff_3v0_85C,
ss_3v0_85C_bcs and ff_3v6_m40C_wcs). Every design target keeps its runs under build/sim/, so it
never empties a sign-off record under build/signoff/. JOBS (2 by default) sets how many
simulations run at once.

## Tools

- ngspice 45 and the IHP SG13G2 PDK under `PDK_ROOT` (its compiled PSP models and `.spiceinit`).
- OpenVAF for the Verilog-A model.
- Python 3.11 with NumPy, Matplotlib, pytest and the klayout module, and GNU make.
- KLayout with the kit's PCell library (SG13_dev), and Magic and netgen for the sign-off's LVS
  and extraction.
- Icarus Verilog for the RTL bench and reset test, and OpenROAD-flow-scripts under `FLOW_HOME`
  (default /opt/orfs/flow) with its Yosys and OpenROAD for the flow.
- `signoff`, the project's sign-off command. It runs every bench at every corner and judges the
  figures against the locked limits in signoff/daymux.limits.toml, and the 1.2 V port's against
  its own rows in signoff/daymux12.toml. Its last line is the verdict,
  and only SIGNOFF PASS is signed off. While items stand in signoff/pending the verdict is
  SIGNOFF OPEN.

## Not done yet

The pending list (signoff/pending) names everything open, and CI prints it:

- the two stretch rows: the DC loop gain at 0.3 V input, missed on the third attempt because the
  output NMOS leaves saturation there, and the fast bandwidth at ss_3v0_85C, whose third attempt
  (a larger tail) met it but left the model bench unable to fit a fast-mode zero
- the slow-mode shelf margin with rsil shorted, 31.3 degrees, which shows that part of the
  slow-mode damping rests on the zero of rsil and the load (see the design review, R3)
- the rest of the 1.2 V port: its offset with mismatch at the four corners other than the typical
  one, its crossing corners, the drawn RNIC core with its own configuration, and its table in the
  datasheet; every block of the 1.2 V port is simulated from its schematic
