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
| bias | cells/bias.spice | ibias diode (kept conducting), mode legs into the vbp diode, park switches, out pull-down |
| core | cells/core.spice | PMOS pair, split-length NMOS mirror, PMOS tail, NMOS common-source output with PMOS source, Cc 2.4 pF |
| padnet | cells/padnet.spice | rsil of about 100 ohm to the pad, gate-off clamps on out |
| daymux | cells/daymux.spice | daymux_open (loop cut at fb and inn, for the loop bench) and daymux, with supply straps and wire loads |

## Results

Figures from `make test` in a clean clone on 2026-12-25 (`signoff run signoff/daymux.toml`),
worst over the five corners (typical, slow at -40 and 85 C, fast at -40 and 85 C) and, where a
row has them, both modes, the three input levels and 30 mismatch samples. Every figure comes from
the schematic with estimated wire loads. No layout is extracted and no model is built yet.

| row | limit | figure | worst at | from |
|---|---|---|---|---|
| function_typical: port checkpoints missed | at most 0 | 0 | tt_3v3_27C | schematic |
| function: port checkpoints missed, every corner | at most 0 | 0 | every corner | schematic |
| bandwidth_fast | at least 8 MHz | 14.9 MHz | ss_3v0_85C | schematic |
| bandwidth_slow | at least 1 MHz | 3.92 MHz | ss_3v0_85C | schematic |
| phase_margin_fast | at least 55 deg | 89.5 deg | ff_3v6_85C | schematic |
| phase_margin_slow | at least 55 deg | 92.9 deg | ff_3v6_85C | schematic |
| settle_rise (0.1%) | at most 300 ns | 74.5 ns | ss_3v0_85C | schematic |
| settle_fall (0.1%) | at most 300 ns | 80.4 ns | ss_3v0_85C | schematic |
| wake_fast | at most 1.5 us | 0.130 us | ss_3v0_85C | schematic |
| wake_slow | at most 8 us | 0.937 us | ss_3v0_85C | schematic |
| supply_fast | at most 0.75 mA | 0.403 mA | tt_3v3_27C | schematic |
| supply_slow | at most 0.1 mA | 0.0511 mA | tt_3v3_27C | schematic |
| supply_off | at most 0.2 uA | 0.0071 uA | ff_3v6_85C | schematic |
| offset (mean plus or minus 3 sigma, 30 samples) | -15 to 15 mV | 5.64 mV | ff_3v6_85C, fast | schematic |
| channel_rejection at 10 MHz | at least 50 dB | 59.8 dB | ss_3v0_85C | schematic |
| bandwidth_fast_stretch (stretch) | at least 15 MHz | 14.9 MHz, missed | ss_3v0_85C | schematic |
| loop_gain_stretch (stretch) | at least 70 dB | 53.2 dB, missed | ss_3v0_85C, 0.3 V, fast | schematic |
| model_agreement | at most 15% | not measured | | model not built |
| logic_bench | at most 0 | not measured | | RTL not built |
| logic_reset | at most 0 | not measured | | RTL not built |
| flow_setup_slack | at least 0 ns | not measured | | flow not built |
| flow_hold_slack | at least 0 ns | not measured | | flow not built |
| flow_route_violations | at most 0 | not measured | | flow not built |

Our own configuration adds one row, `ibias_held_powered_down` (the ibias pin stays at 0.5 V or
more while powered down), which reads 0.737 V at worst (ff_3v6_85C). The design review and its
runs are in doc/design_review.rst, and the design failures met so far in doc/failures/.

## Commands

- `make sim CORNER=tt TEMP=27 MODE=fast` runs the whole port on transistors (the port bench) at
  one process corner (tt, ss or ff, with 3.3, 3.0 or 3.6 V), temperature (-40 to 85 C) and
  starting mode (fast or slow). It calls `signoff sim` at the process's corner of the sign-off
  (tt_3v3_27C, ss_3v0_85C or ff_3v6_85C) moved to TEMP, prints the figures with the input and
  pad kicks at each channel change, and writes a plot of the pad and input waveforms to
  build/sim/port/. The defaults need no arguments.
- `make test` runs the measurement scripts' tests, then `signoff run` on each configuration in
  signoff/, then prints the pending list. CI (`.ci/run`) installs the Python packages and calls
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
- Python 3.11 with NumPy, Matplotlib and pytest, and GNU make.
- `signoff`, the project's sign-off command. It runs every bench at every corner and judges the
  figures against the locked limits in signoff/daymux.limits.toml. Its last line is the verdict,
  and only SIGNOFF PASS is signed off. While items stand in signoff/pending the verdict is
  SIGNOFF OPEN.

## Not done yet

The pending list (signoff/pending) names everything open, and CI prints it:

- the layout of the core, its extraction and its own configuration (signoff/core.toml), so every
  row is judged on the schematic
- the Verilog-A model and its fitting bench (model_agreement)
- the control RTL, its bench and reset test, and its OpenROAD flow (logic_bench, logic_reset and
  the three flow rows)
- the datasheet, with the extracted poles and zero against the split-length equations
- the planted layout and logic faults, and a circuit fault that moves a figure of the model
- the two stretch rows, missed on the first attempt: the DC loop gain at 0.3 V input, where the
  output NMOS nears triode, and the fast bandwidth at ss_3v0_85C
