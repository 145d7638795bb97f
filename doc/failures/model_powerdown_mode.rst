Model power-down in slow mode
=============================

The first model had one power-down time, fitted on the fast-mode power-down. In slow mode the
model then took the pad below 20 mV 10 to 21% sooner than the transistors (27.7 ns against
35.0 ns at ss_3v0_m40C), although the transistors' power-down hardly depends on the mode (35.07
and 35.00 ns there). With one lag time for both modes, the model's power-down time followed the
mode through its other parameters, while the transistors' did not.

Each mode now has its own power-down time (tau_off_fast and tau_off_slow), blended by the MODE
level like every other parameter, and the model bench fits both. At ss_3v0_m40C the model's
power-down is then 35.11 ns fast and 35.16 ns slow against the transistors' 35.07 and 35.00 ns.
