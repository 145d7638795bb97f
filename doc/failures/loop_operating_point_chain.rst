Loop bench operating point after the analysis before it
=======================================================

The first run of the 1.2 V port's loop bench at ff_1v32_m40C (``signoff sim -j 2
signoff/daymux12.toml loop --corner ff_1v32_m40C --at mode=0,1``) gave no value in slow mode, so
the rows phase_margin_slow, loop_shelf_margin and loop_gain went unmeasured there. The deck runs
six AC analyses in one ngspice run, a voltage and a current injection at each of 0.2, 0.35
and 0.5 V, and each takes its own operating point. The sixth (0.5 V, current injection) failed
dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point,
with every node at NaN, while the fifth, at the same DC point one analysis earlier, had solved by
source stepping. The iteration starts from what the analysis before it left, so the result
depended on the order of the analyses rather than on the circuit. The operating point itself is
sound: a lone ``op`` at 0.5 V from a clean start solves (fb 0.5008 V, pad 0.5004 V, muxout
0.5000 V), and so do 0.2, 0.3, 0.35 and 0.4 V.

The point is hard for the solver from 0.35 V up at tt_1v2_27C and ff_1v32_m40C in both modes
and at ff_1v32_85C in fast mode (direct Newton and gmin stepping fail, source stepping
succeeds); the ss corners solve directly. In a copy of the deck the
direct iteration converged once the decoder's outputs were replaced by fixed sources, and
converged with gmin stepping when only s0 and s0b, the gates of the selected channel, came from
fixed sources; with both of them from the decoder's slow drivers the iteration loses the
selected gate and, with it, muxout at the amplifier's input. No option tried (itl1 500 and 1000,
gminsteps 50, gminfactor 2 and 3, abstol, vntol, reltol 1e-3, gmin up to 1e-7, rshunt 1e10, klu)
brought back the direct solution; klu made the chain fail earlier.

The bench now resets the circuit before each analysis and applies that analysis's alters again,
so each operating point starts clean, as a lone ``op`` does. The slow mode at ff_1v32_m40C then
reads 69.9 degrees of phase margin, 69.7 degrees of shelf margin and 78.1 dB of DC loop gain.
Every other corner and mode reads the same figures as before to the last digit printed,
tt_1v2_27C included (fast 68.3 and slow 70.7 degrees, shelf 67.7 and 70.7 degrees, 72.3 and 73.5
dB), and so does loop_rsil_shorted, which shares the body. The six analyses also run faster (29
against 77 seconds for the failing case), since no analysis starts from a NaN.
