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

## Results

Figures from `make test` in a clean clone on 2026-12-25 (`signoff run signoff/daymux.toml`),
worst over the five corners (typical, slow at -40 and 85 C, fast at -40 and 85 C) and, where a
row has them, both modes, the three input levels and 30 mismatch samples. Every row runs the
core from its extraction (Magic, capacitance only) and the decoder, mux4, bias and padnet from
their schematics with estimated wire loads, so the from column reads "extracted core". The
sign-off's own table labels these rows "on the schematic", since four of the five blocks stay
schematic; its notes name the blocks simulated from SPICE, and the core is not among them. The
core's schematic carried no wire loads of its own, so none were dropped: the estimates in
cells/daymux.spice are for the routes between blocks, outside the drawn core. No model is built
yet.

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
| model_agreement | at most 15% | not measured | | model not built |
| logic_bench | at most 0 | not measured | | RTL not built |
| logic_reset | at most 0 | not measured | | RTL not built |
| flow_setup_slack | at least 0 ns | not measured | | flow not built |
| flow_hold_slack | at least 0 ns | not measured | | flow not built |
| flow_route_violations | at most 0 | not measured | | flow not built |

Our own configuration adds these rows, from the same run:

| row | limit | figure | worst at |
|---|---|---|---|
| ibias_held_powered_down: ibias pin while powered down | at least 0.5 V | 0.737 V | ff_3v6_85C |
| loop_shelf_margin: least phase margin where the loop gain is above -6 dB | at least 45 deg | 53.9 deg | ff_3v6_m40C, slow |
| step_overshoot_slow: overshoot of the 0.6 to 1.1 V step, slow mode | at most 5% | 6.10%, missed | ss_3v0_m40C |
| lu_b: farthest point of an N+ area outside a well from a substrate tie | at most 20 um | 6 um | drawn core |

The slow step's overshoot is missed at ss_3v0_m40C (6.10%) and ff_3v6_m40C (5.03%) and stands
in the pending list, with its attempts in the failure note on the slow-mode step overshoot.

The drawn core has its own configuration, signoff/core.toml, which ends SIGNOFF PASS: DRC with
the kit's main and maximal decks finds no error, LVS (Magic and netgen) matches, the extraction
adds 260 fF of wiring, and the amplifier block bench with the extracted core reads 84.4 degrees
of phase margin at worst (ff_3v6_m40C, fast; limit 55). A planted slip in layout/core.py, Cc's
top plate strapped to x, is caught by LVS.

The port bench also prints how far a channel change kicks the observed node behind its 1 kohm
source and the pad. No limit bounds either. The worst figures are 594 mV on an input
(ff_3v6_m40C) and 203 mV on the pad (ff_3v6_85C), both lasting a few nanoseconds, while muxout
shares its charge with the newly selected input and floats in the break-before-make gap.

The design review and its runs are in doc/design_review.rst, and the design failures met so far
in doc/failures/.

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

- `make sim CORNER=tt TEMP=27 MODE=fast` runs the whole port on transistors (the port bench) at
  one process corner (tt, ss or ff, with 3.3, 3.0 or 3.6 V), temperature (-40 to 85 C) and
  starting mode (fast or slow). It calls `signoff sim` at the process's corner of the sign-off
  (tt_3v3_27C, ss_3v0_85C or ff_3v6_85C) moved to TEMP, prints the figures with the input and
  pad kicks at each channel change, and writes a plot of the pad and input waveforms to
  build/sim/port/. The defaults need no arguments.
- `make layout` draws the core into build/layout/core.gds and writes doc/core_layout.png.
- `make extract` draws and extracts the core (`signoff extract`) and prints its wiring
  capacitance by net.
- `make test` runs the measurement scripts' tests, draws the core, then runs `signoff run` on
  each configuration in signoff/ and prints the pending list. CI (`.ci/run`) installs the
  Python packages and calls
  it.
- `make blocks` runs the block benches (amplifier with its loop gain, decoder, mux4) of
  benches/design.toml at the same CORNER, TEMP and MODE.
- `make rsil-shorted` runs the loop bench with rsil shorted (benches/loop_rsil_shorted.sp), at
  the same CORNER, TEMP and MODE. It is kept outside sign-off and recorded in the design review.
- `make crossings` runs the amplifier, decoder, mux4 and port benches at the crossing corners
  (ss_3v0_m40C, ff_3v0_85C, ss_3v0_85C_bcs and ff_3v6_m40C_wcs), in both modes where a bench
  has them, and prints every figure in one summary. It fails when a run fails or misses a row.

These targets keep their runs under build/sim/, so they never empty a sign-off record under
build/signoff/. JOBS (2 by default) sets how many simulations run at once.

## Tools

- ngspice 45 and the IHP SG13G2 PDK under `PDK_ROOT` (its compiled PSP models and `.spiceinit`).
- Python 3.11 with NumPy, Matplotlib, pytest and the klayout module, and GNU make.
- KLayout with the kit's PCell library (SG13_dev), and Magic and netgen for the sign-off's LVS
  and extraction.
- `signoff`, the project's sign-off command. It runs every bench at every corner and judges the
  figures against the locked limits in signoff/daymux.limits.toml. Its last line is the verdict,
  and only SIGNOFF PASS is signed off. While items stand in signoff/pending the verdict is
  SIGNOFF OPEN.

## Not done yet

The pending list (signoff/pending) names everything open, and CI prints it:

- the Verilog-A model and its fitting bench (model_agreement)
- the control RTL, its bench and reset test, and its OpenROAD flow (logic_bench, logic_reset and
  the three flow rows)
- the datasheet, with the extracted poles and zero against the split-length equations
- the planted logic fault, and a circuit fault that moves a figure of the model
- the slow step's overshoot (step_overshoot_slow), missed with the extracted core
- the slow-mode shelf margin with rsil shorted, 34 degrees, which shows that part of the
  slow-mode damping rests on the zero of rsil and the load (see the design review, R3)
- the two stretch rows, missed on the second attempt: the DC loop gain at 0.3 V input, where the
  output NMOS leaves saturation, and the fast bandwidth at ss_3v0_85C
