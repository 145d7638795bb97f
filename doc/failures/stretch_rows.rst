Stretch rows
============

Both stretch rows were missed by the first core: the fast closed-loop bandwidth read 14.9 MHz
at ss_3v0_85C against 15, and the DC loop gain at 0.3 V input read 53.2 dB fast at ss_3v0_85C
against 70, where the output NMOS nears triode. The rows gate nothing. Each attempt is below.

Fast bandwidth
--------------

- First core (pair 50u by 1.5u, Cc 2.4 pF, M6 64u): 14.9 MHz at ss_3v0_85C.
- Second attempt: the pair at 24u by 2u with Cc at 30 um a side reached 19.1 MHz at
  ss_3v0_85C on the schematic (``signoff sim signoff/daymux.toml closed_loop``), and 15.7 MHz
  with Cc at 32 um and M6 at 32 um. Both left the slow-mode shelf margin at 47 and 57 degrees
  and a slow step overshoot near 8%, so the damped core keeps Cc at 34 um (see the notes on the
  slow-mode pole pair and on the slow step overshoot). The bandwidth it gives stands in the
  pending list.
- Third attempt, met on the bandwidth and not kept: the tail at six units of 7u by 1u (60 uA
  fast and 7.5 uA slow, three times the vbp diode's current in place of two), every other size
  kept and the core drawn again. With the core extracted the fast bandwidth read 17.4 MHz at
  ss_3v0_85C, and the loop kept 80.2 degrees of phase margin and 59.8 degrees of shelf margin at
  worst (ff_3v6_85C, slow), since the larger mirror current also lowers the impedance at a and
  lifts the pole pair with f_u. The slow step showed no overshoot, the fast step overshot 7.2%
  at ff_3v6_m40C, the fast supply rose from 0.403 to 0.424 mA and the offset fell from 9.3 to
  7.7 mV at 3 sigma (``signoff sim signoff/daymux.toml closed_loop loop step wake supply --at
  mode=0,1`` and ``signoff sim signoff/daymux.toml offset rejection powerdown``, every locked
  corner). With rsil shorted the slow shelf margin at ff_3v6_m40C rose from 31.4 to 37.5
  degrees (``signoff sim benches/design.toml loop_rsil_shorted --corner ff_3v6_m40C --at
  mode=0``). The model bench then stopped at tt_3v3_27C and ff_3v6_m40C, because the fast
  loop gain around its crossing no longer shows a zero: the fit runs z1 to any upper bound
  given, from 100 to 10000 times the bandwidth, with the pole pair at 13 and 12 times it
  (``signoff sim signoff/daymux.toml model --corner tt_3v3_27C,ff_3v6_m40C``). Without a fit
  the locked model_agreement row has no figure, so the tail went back to four units and the
  row stays pending. Keeping the larger tail needs a model whose fast mode is fitted without
  the zero, or with the zero taken from the extracted core's small-signal values.

DC loop gain at 0.3 V input read 53.2 dB fast at ss_3v0_85C
against 70, where the output NMOS nears triode. The rows gate nothing. Each attempt is below.

Fast bandwidth
--------------

- First core (pair 50u by 1.5u, Cc 2.4 pF, M6 64u): 14.9 MHz at ss_3v0_85C.
- Second attempt: the pair at 24u by 2u with Cc at 30 um a side reached 19.1 MHz at
  ss_3v0_85C on the schematic (``signoff sim signoff/daymux.toml closed_loop``), and 15.7 MHz
  with Cc at 32 um and M6 at 32 um. Both left the slow-mode shelf margin at 47 and 57 degrees
  and a slow step overshoot near 8%, so the damped core keeps Cc at 34 um (see the notes on the
  slow-mode pole pair and on the slow step overshoot). The bandwidth it gives stands in the
  pending list.
- Third attempt, met: the tail at six units of 7u by 1u (60 uA fast and 7.5 uA slow, three times
  the vbp diode's current in place of two), every other size kept, the core drawn again. With
  the core extracted the fast bandwidth reads 17.4 MHz at ss_3v0_85C, and the loop keeps 80.2
  degrees of phase margin and 59.8 degrees of shelf margin at worst (ff_3v6_85C, slow), because
  the larger mirror current also lowers the impedance at a and lifts the pole pair with f_u. The
  slow step still shows no overshoot, the fast step overshoots 7.2% at ff_3v6_m40C (7.7% before),
  the fast supply rises from 0.403 to 0.424 mA and the offset falls from 9.3 to 7.7 mV at 3
  sigma (``signoff sim signoff/daymux.toml closed_loop loop step wake supply --at mode=0,1`` and
  ``signoff sim signoff/daymux.toml offset rejection powerdown``, every locked corner). With
  rsil shorted the slow shelf margin at ff_3v6_m40C rises from 31.4 to 37.5 degrees, still
  short of 45 (``signoff sim benches/design.toml loop_rsil_shorted --corner ff_3v6_m40C,tt_3v3_27C
  --at mode=0``).

DC loop gain at 0.3 V
---------------------

- First core (M6 64u by 0.5u): 53.2 dB.
- Second attempt, on the damped core in the loop bench at ss_3v0_85C fast: M6 at 96u by 1u
  read 54.4 dB, and 48u by 0.45u read 54.5 dB. At 1.0 and 1.5 V the same runs read 73 to 74 dB.
  The 0.3 V figure is set by M6 leaving saturation at 0.3 V out with 310 uA, and a wider M6
  loads x, which raises the slow step's overshoot (5.2% at 48 um). M6 is kept at 40u by 0.45u,
  which reads 51.2 dB on the schematic. Reaching 70 dB at 0.3 V would need a third gain stage
  or a cascode that does not fit between 0.3 V and vss, so the row stands in the pending list.
- Third attempt, on the schematic core with the x clamp of the slow step note: M6 at 80u by 1u
  (ng 8) and the upper split halves at 2 um. The loop bench at ss_3v0_85C fast read 51.7 dB at
  0.3 V (``signoff sim signoff/daymux.toml loop --corner ss_3v0_85C --at mode=1 --schematic``),
  against 50.9 dB with the kept sizes. The amplifier bench lost its margins: 48.3 degrees of
  phase margin fast and 28.3 degrees of slow shelf margin at ff_3v6_m40C (limits 55 and 45), since
  M6's larger gate lowers the second pole to 13 MHz in slow mode. The sizes were not kept. In slow
  mode the clamp's leakage now lowers the DC gain as well (see the slow step note). The kept
  design reads 51.3 dB at ss_3v0_85C fast and 55.0 dB at worst in slow mode (ff_3v6_m40C) with
  the core extracted (``signoff run signoff/daymux.toml --only spec``).
