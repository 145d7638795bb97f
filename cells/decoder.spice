* GATE LIBRARY
* Unit sizes give the NMOS about twice the PMOS current per um, so the PMOS is drawn twice as
* wide. Stacked devices are widened by the stack height.

.subckt decoder_inverter in out vdd vss nmos_w=0.6u nmos_l=0.45u pmos_w=1.2u pmos_l=0.4u
XN out in vss vss sg13_hv_nmos w={nmos_w} l={nmos_l}
XP out in vdd vdd sg13_hv_pmos w={pmos_w} l={pmos_l}
.ends decoder_inverter

.subckt decoder_nand2 a b out vdd vss
XNA out a mid vss sg13_hv_nmos w=1.2u l=0.45u  $ two in series
XNB mid b vss vss sg13_hv_nmos w=1.2u l=0.45u
XPA out a vdd vdd sg13_hv_pmos w=1.2u l=0.4u
XPB out b vdd vdd sg13_hv_pmos w=1.2u l=0.4u
.ends decoder_nand2

.subckt decoder_nand3 a b c out vdd vss
XNA out a mid1 vss sg13_hv_nmos w=1.8u l=0.45u  $ three in series
XNB mid1 b mid2 vss sg13_hv_nmos w=1.8u l=0.45u
XNC mid2 c vss vss sg13_hv_nmos w=1.8u l=0.45u
XPA out a vdd vdd sg13_hv_pmos w=1.2u l=0.4u
XPB out b vdd vdd sg13_hv_pmos w=1.2u l=0.4u
XPC out c vdd vdd sg13_hv_pmos w=1.2u l=0.4u
.ends decoder_nand3

.subckt decoder_nand4 a b c d out vdd vss
XNA out a mid1 vss sg13_hv_nmos w=2.4u l=0.45u  $ four in series
XNB mid1 b mid2 vss sg13_hv_nmos w=2.4u l=0.45u
XNC mid2 c mid3 vss sg13_hv_nmos w=2.4u l=0.45u
XND mid3 d vss vss sg13_hv_nmos w=2.4u l=0.45u
XPA out a vdd vdd sg13_hv_pmos w=1.2u l=0.4u
XPB out b vdd vdd sg13_hv_pmos w=1.2u l=0.4u
XPC out c vdd vdd sg13_hv_pmos w=1.2u l=0.4u
XPD out d vdd vdd sg13_hv_pmos w=1.2u l=0.4u
.ends decoder_nand4

.subckt decoder_nor2 a b out vdd vss
XNA out a vss vss sg13_hv_nmos w=0.6u l=0.45u
XNB out b vss vss sg13_hv_nmos w=0.6u l=0.45u
XPA out a mid vdd sg13_hv_pmos w=2.4u l=0.4u  $ two in series
XPB mid b vdd vdd sg13_hv_pmos w=2.4u l=0.4u
.ends decoder_nor2

* Rising-edge hold. The output follows a fall of the input at once and a rise only after the
* input has stayed high for two slow inverter delays, which sets the break-before-make gap and
* swallows a decode glitch shorter than that.
.subckt decoder_hold in out_n vdd vss
Xslow1 in late_n vdd vss decoder_inverter nmos_w=0.3u nmos_l=9.5u pmos_w=0.6u pmos_l=9.5u  $ L 9.5u, a hold of 10.8 ns at ff_3v6_m40C, leaving a gap of 5.9 ns just above the 5.2 ns decode skew of 5 ns pin edges
Xslow2 late_n late vdd vss decoder_inverter nmos_w=0.3u nmos_l=9.5u pmos_w=0.6u pmos_l=9.5u
Xboth in late out_n vdd vss decoder_nand2
.ends decoder_hold


.subckt decoder sel0 sel1 en mode s0 s0b s1 s1b s2 s2b s3 s3b park on onb fast fastb vdd vss

* INPUT INVERTERS
* A 3.3 V high at vdd 3.6 V leaves each PMOS 0.3 V of gate drive. L 4u at the narrowest width
* keeps that leakage near 0.1 nA a pin at ff_3v6_85C, where L 0.4u would leak 20 nA.
Xsel0_in sel0 sel0_n vdd vss decoder_inverter pmos_w=0.3u pmos_l=4u  $ long PMOS for leakage
Xsel1_in sel1 sel1_n vdd vss decoder_inverter pmos_w=0.3u pmos_l=4u  $ long PMOS for leakage
Xen_in en en_n vdd vss decoder_inverter pmos_w=0.3u pmos_l=4u  $ long PMOS for leakage
Xmode_in mode mode_n vdd vss decoder_inverter pmos_w=0.3u pmos_l=4u  $ long PMOS for leakage
Xsel0_buf sel0_n sel0_p vdd vss decoder_inverter
Xsel1_buf sel1_n sel1_p vdd vss decoder_inverter
Xen_buf en_n en_p vdd vss decoder_inverter
Xmode_buf mode_n mode_p vdd vss decoder_inverter

* CHANNEL REQUESTS
Xrequest0 en_p sel1_n sel0_n request0_n vdd vss decoder_nand3
Xrequest1 en_p sel1_n sel0_p request1_n vdd vss decoder_nand3
Xrequest2 en_p sel1_p sel0_n request2_n vdd vss decoder_nand3
Xrequest3 en_p sel1_p sel0_p request3_n vdd vss decoder_nand3

* BREAK BEFORE MAKE
* Every element opens within a few gate delays of its request falling and closes only after the
* hold, so the old gate and park are open before the next element closes. No feedback is used,
* so the operating point is unique.
Xrequest0_inv request0_n request0 vdd vss decoder_inverter
Xrequest1_inv request1_n request1 vdd vss decoder_inverter
Xrequest2_inv request2_n request2 vdd vss decoder_inverter
Xrequest3_inv request3_n request3 vdd vss decoder_inverter
Xhold0 request0 close0_n vdd vss decoder_hold
Xhold1 request1 close1_n vdd vss decoder_hold
Xhold2 request2 close2_n vdd vss decoder_hold
Xhold3 request3 close3_n vdd vss decoder_hold
Xhold_park en_n park_n vdd vss decoder_hold

* GATE DRIVERS
* The turn-off edge of each select pair (s_k falling, s_kb rising) comes from a long device, so
* the channel drains back through the source side while the gate still conducts. Turn-on stays
* fast. s_kb is driven from close_k rather than from s_k, so both edges start together.
Xclose0 close0_n close0 vdd vss decoder_inverter
Xclose1 close1_n close1 vdd vss decoder_inverter
Xclose2 close2_n close2 vdd vss decoder_inverter
Xclose3 close3_n close3 vdd vss decoder_inverter
Xs0 close0_n s0 vdd vss decoder_inverter nmos_w=0.3u nmos_l=12u pmos_w=2.4u  $ pull-down L 12u, a turn-off edge of 3.4 ns (10 to 90%) at ff_3v6_m40C
Xs1 close1_n s1 vdd vss decoder_inverter nmos_w=0.3u nmos_l=12u pmos_w=2.4u  $ as s0
Xs2 close2_n s2 vdd vss decoder_inverter nmos_w=0.3u nmos_l=12u pmos_w=2.4u  $ as s0
Xs3 close3_n s3 vdd vss decoder_inverter nmos_w=0.3u nmos_l=12u pmos_w=2.4u  $ as s0
Xs0b close0 s0b vdd vss decoder_inverter nmos_w=1.2u pmos_w=0.6u pmos_l=12u  $ pull-up L 12u and twice the width, matching the s0 fall
Xs1b close1 s1b vdd vss decoder_inverter nmos_w=1.2u pmos_w=0.6u pmos_l=12u  $ as s0b
Xs2b close2 s2b vdd vss decoder_inverter nmos_w=1.2u pmos_w=0.6u pmos_l=12u  $ as s0b
Xs3b close3 s3b vdd vss decoder_inverter nmos_w=1.2u pmos_w=0.6u pmos_l=12u  $ as s0b
Xpark park_n park vdd vss decoder_inverter

* BIAS SWITCH DRIVE
Xon_pre en_p on_pre vdd vss decoder_inverter nmos_w=1.2u pmos_w=2.4u  $ one third of the output stage
Xon on_pre on vdd vss decoder_inverter nmos_w=4u pmos_w=8u  $ 0.1 pF of switch gates, edges under 0.5 ns at ss_3v0_85C
Xonb on onb vdd vss decoder_inverter nmos_w=4u pmos_w=8u  $ 0.1 pF of switch gates, edges under 0.5 ns at ss_3v0_85C
Xfast_pre mode_p fast_pre vdd vss decoder_inverter nmos_w=1.2u pmos_w=2.4u  $ one third of the output stage
Xfast fast_pre fast vdd vss decoder_inverter nmos_w=4u pmos_w=8u  $ 0.1 pF of switch gates, edges under 0.5 ns at ss_3v0_85C
Xfastb fast fastb vdd vss decoder_inverter nmos_w=4u pmos_w=8u  $ 0.1 pF of switch gates, edges under 0.5 ns at ss_3v0_85C

.ends decoder
