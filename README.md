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
| decoder | cells/decoder.spice | input inverters, 2-to-4 decode gated by en, break-before-make by a rising-edge hold, drivers for on and fast |
| mux4 | cells/mux4.spice | four transmission gates, a park NMOS on muxout, coupling and wire loads |
| bias | cells/bias.spice | ibias diode (kept conducting), mode legs into the vbp diode, park switches, out pull-down, clamp on x |
| core | cells/core.spice | PMOS pair, split-length NMOS mirror, PMOS tail, NMOS common-source output with PMOS source, Cc 1.73 pF; drawn in layout/core.py |
| padnet | cells/padnet.spice | rsil of about 100 ohm to the pad, gate-off clamps on out |
| daymux | cells/daymux.spice | daymux_open (loop cut at fb and inn, for the loop bench) and daymux, with supply straps and wire loads |

| view | file | contents |
|---|---|---|
| behavioural model | model/daymux.va | Verilog-A model of the whole port with the pins of daymux, compiled by OpenVAF and fitted at each corner by model/fit.py |
| control RTL | rtl/daymux_ctrl.sv | the synchronous decode that the 1.2 V port will use, with the transistor decoder's truth table |
| flow | flow/run.sh | the RTL through the kit's OpenROAD flow at its slow and fast corners |

## Results

Figures from `make test` in a clean clone on 2026-12-25 (`signoff run signoff/daymux.toml`),
worst over the five corners (typical, slow at -40 and 85 C, fast at -40 and 85 C) and, where a
row has them, both modes, the three input levels and 30 mismatch samples. Every row runs the
core from its extraction (Magic, capacitance only) and the decoder, mux4, bias and padnet from
their schematics with estimated wire loads, so the from column reads "extracted core". The
sign-off's own table labels these rows "on the schematic", since four of the five blocks stay
schematic; its notes name the blocks simulated from SPICE, and the core is not among them. The
core's schematic carried no wire loads of its own, so none were dropped: the estimates in
cells/daymux.spice are for the routes between blocks, outside the drawn core. The datasheet,
doc/datasheet.md, is written from the same run by `make datasheet` and gives every figure with
its source.

| row | limit | figure | worst at | from |
|---|---|---|---|---|
| function_typical: port checkpoints missed | at most 0 | 0 | tt_3v3_27C | extracted core |
| function: port checkpoints missed, every corner | at most 0 | 0 | every corner | extracted core |
| bandwidth_fast | at least 8 MHz | 14.3 MHz | ss_3v0_85C | extracted core |
| bandwidth_slow | at least 1 MHz | 4.47 MHz | ss_3v0_85C | extracted core |
| phase_margin_fast (worst 0 dB crossing) | at least 55 deg | 82.6 deg | ff_3v6_85C | extracted core |
| phase_margin_slow (worst 0 dB crossing) | at least 55 deg | 82.0 deg | ff_3v6_85C | extracted core |
| settle_rise (0.1%) | at most 300 ns | 63.9 ns | ss_3v0_85C | extracted core |
| settle_fall (0.1%) | at most 300 ns | 77.7 ns | ss_3v0_85C | extracted core |
| wake_fast | at most 1.5 us | 0.115 us | ss_3v0_85C | extracted core |
| wake_slow | at most 8 us | 0.885 us | ss_3v0_m40C | extracted core |
| supply_fast | at most 0.75 mA | 0.403 mA | tt_3v3_27C | extracted core |
| supply_slow | at most 0.1 mA | 0.0511 mA | tt_3v3_27C | extracted core |
| supply_off | at most 0.2 uA | 0.0060 uA | ff_3v6_85C | extracted core |
| offset (mean plus or minus 3 sigma, 30 samples) | -15 to 15 mV | 8.56 mV | ss_3v0_85C, fast | extracted core |
| channel_rejection at 10 MHz | at least 50 dB | 59.8 dB | ss_3v0_85C | extracted core |
| bandwidth_fast_stretch (stretch) | at least 15 MHz | 14.3 MHz, missed | ss_3v0_85C | extracted core |
| loop_gain_stretch (stretch) | at least 70 dB | 51.2 dB, missed | ss_3v0_85C, 0.3 V, fast | extracted core |
| model_agreement: 0.1% settling of the fast 0.6 to 1.1 V step, model against transistors | at most 15% | 5.22% | ss_3v0_m40C | model against extracted core |
| logic_bench: failed checks of the RTL bench | at most 0 | 0 | no corner | RTL in Icarus |
| logic_reset: outputs unknown in the reset test | at most 0 | 0 | no corner | RTL in Icarus |
| flow_setup_slack | at least 0 ns | 15.19 ns | slow corner of the flow | routed layout |
| flow_hold_slack | at least 0 ns | 0.123 ns | fast corner of the flow | routed layout |
| flow_route_violations | at most 0 | 0 | no corner | routed layout |

Our own configuration adds these rows, from the same run:

| row | limit | figure | worst at |
|---|---|---|---|
| ibias_held_powered_down: ibias pin while powered down | at least 0.5 V | 0.737 V | ff_3v6_85C |
| loop_shelf_margin: least phase margin where the loop gain is above -6 dB | at least 45 deg | 53.9 deg | ff_3v6_m40C, slow |
| step_overshoot_slow: overshoot of the 0.6 to 1.1 V step, slow mode | at most 5% | 6.10%, missed | ss_3v0_m40C |
| model_slew_fast: fitted fast-mode slew rate, lesser of rising and falling | at least 5 V/us | 14.0 V/us | ss_3v0_85C |
| lu_b: farthest point of an N+ area outside a well from a substrate tie | at most 20 um | 6 um | drawn core |

The slow step's overshoot is missed at ss_3v0_m40C (6.10%) and ff_3v6_m40C (5.03%) and stands
in the pending list, with its attempts in the failure note on the slow-mode step overshoot. The
bound of model_slew_fast comes from the settling row: a 0.5 V step that slews at 5 V/us takes
100 ns, which leaves two thirds of the 300 ns to linear settling.

The drawn core has its own configuration, signoff/core.toml, which ends SIGNOFF PASS: DRC with
the kit's main and maximal decks finds no error, LVS (Magic and netgen) matches, the extraction
adds 260 fF of wiring, and the amplifier block bench with the extracted core reads 84.4 degrees
of phase margin at worst (ff_3v6_m40C, fast; limit 55).

The sign-off plants five faults in copies of the project, and each is caught:

| fault | slip | caught by |
|---|---|---|
| park_x_at_vdd | bias parks x at vdd | supply_off, 200 uA |
| fast_leg_on_fastb | the fast bias leg switched by fastb | supply_slow, 0.403 mA |
| fast_leg_on_fastb_model | the same patch, seen through the fitted model | model_slew_fast, 1.44 to 1.56 V/us at every corner |
| break_before_make_dropped | the RTL closes the new gate on the edge that opens the old one | logic_bench, 181265 failed checks |
| cc_to_x (signoff/core.toml) | Cc's top plate strapped to x in layout/core.py | LVS |

The port bench also prints how far a channel change kicks the observed node behind its 1 kohm
source and the pad. No limit bounds either. The worst figures are 594 mV on an input
(ff_3v6_m40C) and 203 mV on the pad (ff_3v6_85C), both lasting a few nanoseconds, while muxout
shares its charge with the newly selected input and floats in the break-before-make gap.

The design review and its runs are in doc/design_review.rst, and the design failures met so far
in doc/failures/.

## Model

model/daymux.va is written one line a pole, zero or limit, from continuous-time constructs only
(no cross, timer, transition, idtmod or absdelay), and every parameter has a fast and a slow
value blended by a smooth MODE level.

| part | model |
|---|---|
| channel select | each input weighted by a logistic step of its decode from the SEL levels at 1.65 V |
| enable | a bias state that follows EN through a lag whose time constant moves smoothly from the fitted power-down time (EN low) to the fitted wake time (EN high), each fitted in both modes |
| first stage | gm1 into n1 with the dominant pole, limited by tanh at the falling slew current, input offset added at the input |
| second stage | the second pole and the zero as a lead-lag on n1, the rising slew rate limited in the output stage, and a bound on how far n1 may lead the output while it slews |
| output | a node clamped smoothly to the fitted swing, fed back ahead of rsil, and a pull-down to vss when the bias state falls |

The plan put both slew limits in the first stage. That missed the agreement row (16.5% at
tt_3v3_27C), because the transistors slew at the full rate up to the final value in a rising
step, so the rising limit moved to the output stage (see the failure note on the model's slew
placement).

The model bench (`model`, a command bench of signoff/daymux.toml) simulates the port with the
extracted core at the corner: the closed-loop AC response for a0, p1, p2 and z1, a 0.3 to 1.5 V
step for the slew rates, a DC sweep for the swing, a settled transient for the offset and rsil,
and a wake and a power-down for the two time constants. It writes build/model/CORNER.params with
the small-signal values of the core at its operating point, then runs the model and the
transistors on the 0.6 to 1.1 V step in fast mode and prints settle_error_pct. It takes about
60 CPU seconds a corner.

- The agreement is 1.3 to 5.2% over the five corners.
- The fit finds no zero in the band around the unity crossing at any corner, so z1 sits at the
  fit's bound of 100 GHz and the model's p2 (156 to 498 MHz in fast mode) stands for the zero
  and the two poles above f_u. The extracted poles and zero themselves are in the datasheet,
  fitted to the loop bench's loop gain.
- Slow mode has a complex pole pair near 20 MHz (Q about 0.9) that one real p2 cannot follow,
  and the slow mode is not compared on a step.
- With one power-down time fitted in fast mode, the model powered down 10 to 21% faster than
  the transistors in slow mode, so each mode now has its own, and both meet the transistors'
  power-down time within 1%.

`make sweeps` runs the model alone from the typical corner's parameters (fixed seed 1). Run in
the clean clone after `make test`, every record passed:

- the DC transfer from 0.3 to 1.5 V in 1 mV steps in each mode: 1201 of 1201 points within
  20 mV, worst 1.97 mV
- 200 random SEL, EN and MODE events over 2 ms: 201 of 201 checkpoints met, each of the 12
  channel changes made in both modes, and EN and MODE toggled both ways
- every step between the levels of a 0.1 V grid: 156 of 156 in each mode, slowest fast-mode
  settling 101 ns against 300 ns

## Control logic

rtl/daymux_ctrl.sv is the clocked version of the transistor decoder. It registers sel, en and
mode, and resets asynchronously into the powered-down state.

| output | steady state | sequence |
|---|---|---|
| gate[3:0] | gate k closed when en and sel = k | a gate no longer requested opens on the next edge; a new gate closes only after one clock with every gate open and park released |
| park | high when en is low | engages one clock after every gate is open, and is released one clock before a gate closes |
| on | en | |
| fast | mode, passed whatever en is, as the decoder does | |
| reset | every gate open, park high, on and fast low | |

rtl/daymux_ctrl_tb.sv checks it against a reference decode written in the testbench, from every
settled request through every pair of one-clock requests to every final one (65536 sequences,
so changes on consecutive clocks are all there), then over 200000 random requests with random
resets, and counts failures of the truth table, of break-before-make and of the
powered-down state. rtl/daymux_ctrl_reset_tb.sv starts Icarus with every input unknown, drives
known inputs a setup time before rst_n is released, and counts outputs unknown at the release
and after the first clock edge, in copies that are clocked through reset and copies that are
not. `sh rtl/check.sh` runs both, and it is the rtl command bench of signoff/daymux.toml.

flow/run.sh puts the RTL through the kit's OpenROAD-flow-scripts (ihp-sg13g2) with CORNERS slow
and fast, a 5% derate early and late, and a 20 ns clock, and prints the worst setup and hold
slack and the router's violation count from its reports. The die is 145 by 145 um with a core
of 105 by 102 um (the power ring needs 100 um), holding 47 cells, 11 of them flip-flops. The run
takes about 50 s.

## Core layout

![The drawn core](doc/core_layout.png)

The core (107.7 by 61.7 um) is drawn by layout/core.py from the kit's PCells: the split mirror in
the bottom row with its two sides interdigitated, the output NMOS above it, the tail at the
centre of the output source's row, and the pair on top in a two-row common centroid in its own
n-well, with Cc beside the rows. Every dummy sits on its own diffusion with its terminals on its
supply.

The kit's DRC deck, which the sign-off runs with recommended rules on, holds the specification's
wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f and TM2.bR) at the specification's values, so
we write no second checker for them. The deck's LU.b is weaker than the specification's: it
flags an N+ area only when no part of it lies within 20 um of a substrate tie, so a long area
with a tie at one end passes. layout/latchup.py therefore measures the distance from every point
of every N+ area outside a well to the nearest tie, and the row lu_b holds it to 20 um. The
bench stands in signoff/daymux.toml, because the sign-off takes a command bench in a
configuration of kind analog only when it reads the extracted netlist.

## Commands

| command | what it does |
|---|---|
| `make sim CORNER=ss TEMP=-40 MODE=fast` | runs the whole port on transistors at one corner and plots the pad and inputs |
| `make layout` | draws the core into build/layout/core.gds and writes doc/core_layout.png |
| `make extract` | extracts the drawn core (`signoff extract`) and prints its wiring capacitance by net |
| `make model CORNER=ss` | fits the Verilog-A model at one corner and prints its parameters and the agreement |
| `make sweeps` | runs the long records on the model alone and logs every result to build/sweeps/ |
| `make datasheet` | writes doc/datasheet.md from the last sign-off records, refusing a missing, failed or partial one |
| `make test` | runs the tests, builds the core and the model, runs `signoff run` on each configuration, writes the datasheet |

CI (`.ci/run`) checks the tools, installs the Python packages and calls `make test`, which ends
by printing the pending list. CORNER is tt, ss or ff (at 3.3, 3.0 or 3.6 V), TEMP runs from -40
to 85 C, and MODE is fast or slow, with tt, 27 and fast as defaults.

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
  figures against the locked limits in signoff/daymux.limits.toml. Its last line is the verdict,
  and only SIGNOFF PASS is signed off. While items stand in signoff/pending the verdict is
  SIGNOFF OPEN.

## Not done yet

The pending list (signoff/pending) names everything open, and CI prints it:

- the slow step's overshoot (step_overshoot_slow), missed with the extracted core after nine
  recorded attempts
- the slow-mode shelf margin with rsil shorted, 34 degrees, which shows that part of the
  slow-mode damping rests on the zero of rsil and the load (see the design review, R3)
- the two stretch rows, missed on the second attempt: the DC loop gain at 0.3 V input, where the
  output NMOS leaves saturation, and the fast bandwidth at ss_3v0_85C

The model's limits (no zero resolved, slow mode not compared on a step) are listed under Model.
They bound no row.
