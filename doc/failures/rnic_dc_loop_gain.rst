RNIC DC loop gain at 0.2 V
==========================

The first sizing of the 1.2 V amplifier had every split half 1 um long and the stage 2 loads
0.5 um long. In the rnic block bench at tt_1v2_27C in fast mode its DC loop gain read 68.0 dB at
0.2 V (69.8 dB at 0.35 V) against the 70 dB that the port needs over 0.2 to 0.5 V. The upper
split half on the output side had only 0.26 V across it and a gds of 22 uS at 26 uA, so the
output resistance at n1 was near 76 kohm, and the 0.5 um load of stage 2 held its gain near 15.

A 2 um pair (80u by 2u) raised the gain by only 0.5 dB and took the phase margin from 77 to
66 degrees, since its drain capacitance sits on n1 and the mirror's gate line, so it was dropped.
The upper split halves are now 2 um long, the stage 2 output load 1 um long (12u by 1u, as the
longer device carries more current at one gate voltage) and the output NMOS 0.75 um long. The
same bench gives 72.3 dB at 0.2 V at tt_1v2_27C fast and 73.5 dB slow, and at least 74.3 dB at
ff_1v32_m40C and 75.8 dB at ss_1v08_m40C.

A narrower mirror (20 um) would lift n1 and give 70.3 to 74 dB at every corner, but it drops gA
to 2.5 times gm1, so it was not taken. At 85 C the gain still falls short: 69.7 and 70.3 dB at
ss_1v08_85C and 63.8 and 68.6 dB at ff_1v32_85C (slow and fast). There the upper half on the
output side has only its own gate-source voltage (near 0.15 V in slow mode) across it, and its
gds per unit of current rises to 1.6 /V.
