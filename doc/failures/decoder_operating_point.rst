Operating point at -40 C
========================

The first decoder made its break-before-make from feedback: a gate could close only while the
other gates and park were sensed open. With it, the operating point of the whole port failed at
ff_3v6_m40C and ss_3v0_m40C (gmin stepping, source stepping and the transient operating point
all gave up with every node at NaN), and 8 of 30 mismatch samples failed at tt_3v3_27C. The
decoder now opens an element as soon as its request falls and closes one only after the request
has held for two slow inverter delays (``decoder_hold``). No feedback is left, so the operating
point is unique, and the mismatch samples at tt_3v3_27C all converge.

The port still failed at ff_3v6_m40C, in 23 of 30 samples. A transient from a supply ramp in
the same sample settled cleanly to the offset that a converged run gives (0.98 mV), so the
circuit has its operating point and only the solver misses it. Replacing the decoder's select
lines by fixed sources also made it converge. At -40 C the off devices leak far less than the
solver's own conductances, and the Newton iteration lost the mux output while the select lines
moved. The fix is ``rshunt=1e12`` in the simulator options of every bench, 1 pS from every node
to ground. It adds at most 3.6 pA a node at 3.6 V, which counts in the powered-down current and
so can only raise that figure. With it all 30 samples converge at ff_3v6_m40C.

The block benches of the decoder and mux4 also set ``.option klu``. With the default solver the
first decoder did not converge there even at tt_3v3_27C.

A later port run at ss_3v0_m40C stopped with "timestep too small" at the pad, within 1.3 ns of
the MODE edge at 40 us, while nothing had moved yet. Tightening ``reltol`` to 1e-4, as the kit's
notes advise for its MOS models, carries the run through, and the port now completes at all
five corners.

The first run of every row gave no offset in 2 of 300 samples (tt_3v3_27C, fast mode), and in
more than half of the others the solver needed gmin or source stepping. Once the direct Newton
iteration fails, the node voltages it leaves are NaN and every later method starts from them,
so the transient operating point failed each time it was reached, even where a transient from a
clean start settles. The offset bench therefore no longer takes an operating point with EN
high. It starts powered down, where every node is parked and the solver converges, wakes the
port at 1 us, and reads the offset from 11 to 12 us. In the samples that both methods solve the
two agree to 0.1 uV, and all 300 samples now give a value.

The offset runs were then the largest share of CI's time (300 runs of 12 us). The bench now
stops at 5 us and reads the offset from 4 to 5 us, three microseconds after the slowest wake
(0.91 us, ss_3v0_85C slow). Both readings were taken in one run of three samples in each mode at
ss_3v0_m40C, and they differ by at most 0.3 uV.

The operating point taken directly came back once the direct Newton iteration was skipped
(``.option noopiter`` in the offset bench): gmin stepping then starts from a clean state rather
than from the NaN voltages of a failed iteration. All 60 runs at tt_3v3_27C (the corner of the
two failed samples) and all 60 at ff_3v6_m40C converged by gmin stepping, within 0.7 uV of the
readings after a wake, in 6.6 s a run against 15.7 s (``signoff sim signoff/daymux.toml offset``
at each corner with 30 samples in both modes, 2026-12-26). The offset bench now reads the pad at
the operating point with the port awake, and so does the 1.2 V port's: of its 60 runs at
tt_1v2_27C, 40 converged by gmin stepping, 19 by source stepping after it and one by the
simulator's transient operating point, each within 0.1 uV of the reading after a wake.
