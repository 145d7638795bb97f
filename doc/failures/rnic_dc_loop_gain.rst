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

In the whole port's loop bench the same sizing reads 64.1 and 68.6 dB at ff_1v32_85C (slow and fast)
and 69.6 and 70.3 dB at ss_1v08_85C. At ff_1v32_85C slow the three stages give about 18, 23 and 23
dB. The upper split half on the output side sees 0.12 V with 0.10 V of gate-source voltage, since
stage 2 holds n1 within 15 mV of mg, and its gds is 6.2 uS at 4 uA. We made three attempts, each
judged first at ff_1v32_85C in both modes and with rsil shorted at ff_1v32_m40C.

Attempt 1 lifted n1 above mg by making XM5 three times as wide as XM6 (48u by 0.5u). n1 rose by 50
mV in slow mode and 80 mV in fast mode, the gds of XM4A fell to 3.5 uS, and the loop gain at
ff_1v32_85C read 69.5 dB slow and 69.9 dB fast, with 72.2 and 67.5 degrees of phase margin (f_u 3.5
and 18.8 MHz). In fast mode at 0.2 V the lift takes its headroom from XM1, so it adds little. With
rsil shorted the fast loop read 61.2 degrees, but its shelf margin fell to -29 degrees and its gain
margin from 7.8 to 5.4 dB. The wider XM5 adds gate capacitance on n1, and 100 fF on n1 alone gave a
similar loss (4.9 dB of gain margin, -24 degrees of shelf margin). A 2 um XM8 (16u) on top of it
reached 70.6 and 71.5 dB, but the shelf margin with rsil shorted fell to -69 degrees. The attempt
was dropped.

Single-level probes on the same two benches ruled out the other candidates. Lower split halves 2 um
long raise the gain by 1.4 dB but leave 2.1 dB of gain margin with rsil shorted, since fbl and fbr
rise in impedance. Upper split halves 4 um long make the loop unstable with rsil shorted and leave
-16 degrees of shelf margin at ff_1v32_85C fast. A 1.5 um output NMOS loses 1.2 dB in fast mode at
0.2 V, and twice the output current leaves 2.5 dB of gain margin with rsil shorted. A narrower XM6
(8u) lifts n1 as well without loading n1 (+3.5 dB slow, -0.7 dB fast at ff_1v32_85C), and a larger
Cc2 restores the shelf margin with rsil shorted at some cost in f_u.

Attempt 2 combined these: XM5 32u by 0.5u, XM6 24u by 1u (longer for the resistance at n2), XM8 16u
by 2u, the output NMOS 72u wide so that n2 stays closer to d2, and Cc2 4.5 pF. It read 71.0 and 71.2
dB at ff_1v32_85C (70.8 and 64.9 degrees), 71.9 and 73.3 dB at ss_1v08_85C and 75.8 and 75.3 dB at
tt_1v2_27C, and 58.4 degrees of phase margin, 48.4 degrees of shelf margin and 10.1 dB of gain
margin with rsil shorted. At ss_1v08_m40C slow the phase margin fell to 56.8 degrees, the shelf
margin to 54.9 degrees and f_u from 1.8 to 1.0 MHz. The 2 um XM8 has a threshold 60 mV below that of
the 0.5 um XM7 there, so it took 3.8 times XM7's current, and XM9 and the output PMOS were starved
(the output NMOS carried 1.9 uA at 0.5 V). The operating point of the loop bench also failed at
ff_1v32_m40C in both modes. That failure is numerical, as the first sizing already fails there in
slow mode at 0.5 V, but it leaves the rows without a figure.

Attempt 3 keeps attempt 2 and makes XM7 and XM9 1 um long, so XM8 carries 1.2 to 2.2 times XM7's
current at every corner and n1 sits 35 to 85 mV above mg. It is the sizing now in place. The loop
bench reads:

============== ===== ========= ======= ======== =======
corner         mode  DC gain   PM deg  shelf    f_u
============== ===== ========= ======= ======== =======
tt_1v2_27C     slow  76.2 dB   66.9    66.4     2.1 MHz
tt_1v2_27C     fast  76.0 dB   64.5    64.4     12.6 MHz
ss_1v08_m40C   slow  79.7 dB   61.2    60.5     1.4 MHz
ss_1v08_m40C   fast  79.6 dB   63.6    63.5     10.0 MHz
ss_1v08_85C    slow  72.4 dB   67.4    66.8     1.5 MHz
ss_1v08_85C    fast  74.1 dB   66.4    65.8     9.0 MHz
ff_1v32_m40C   slow  80.6 dB   65.9    65.6     3.3 MHz
ff_1v32_m40C   fast  77.7 dB   61.7    59.7     18.1 MHz
ff_1v32_85C    slow  70.8 dB   67.4    67.1     2.7 MHz
ff_1v32_85C    fast  72.1 dB   63.0    61.4     14.5 MHz
============== ===== ========= ======= ======== =======

At tt_1v2_27C, ff_1v32_85C, ff_1v32_m40C and ss_1v08_m40C the closed-loop bandwidth is 13.7 MHz fast
and 1.9 MHz slow at worst (17.1 and 2.8 MHz at tt_1v2_27C, against 20.7 and 3.6 MHz before), the
fast step settles within 193 ns, and wake takes at most 0.32 us fast and 2.0 us slow. The supply
current at tt_1v2_27C is 0.243 mA fast and 0.034 mA slow, the powered-down current at ff_1v32_85C is
0.062 uA, and the port bench at tt_1v2_27C has no errors.

With rsil shorted at ff_1v32_m40C it reads 56.9 degrees of phase margin, 48.7 degrees of shelf
margin and 10.1 dB of gain margin in fast mode, and 65.2 and 65.0 degrees in slow mode. The margin
at ff_1v32_85C slow is only 0.8 dB, and the operating point at ff_1v32_m40C still rests on a fragile
convergence of the whole port's deck.
