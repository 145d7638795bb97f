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

* Slow driver. Small switches at the rails and stacks of four devices with their gates on the
* rails between them and the output, so the output slews at the stack's current. A long device
* whose gate takes a fast edge couples that edge into its drain through its channel charge, and
* a long limiter at the rail dumps its charge into the output when the switch closes, so neither
* is used.
.subckt decoder_slow_driver in out vdd vss fall_w=0.3u fall_l=1.5u rise_w=1.2u rise_l=1.5u
XNS low3 in vss vss sg13_hv_nmos w=0.6u l=0.45u  $ switch, small for little coupling
XNL3 low2 vdd low3 vss sg13_hv_nmos w={fall_w} l={fall_l}  $ falling current, one of four in series
XNL2 low1 vdd low2 vss sg13_hv_nmos w={fall_w} l={fall_l}
XNL1 low0 vdd low1 vss sg13_hv_nmos w={fall_w} l={fall_l}
XNL0 out vdd low0 vss sg13_hv_nmos w={fall_w} l={fall_l}
XPS high3 in vdd vdd sg13_hv_pmos w=1.2u l=0.4u  $ switch, small for little coupling
XPL3 high2 vss high3 vdd sg13_hv_pmos w={rise_w} l={rise_l}  $ rising current, one of four in series
XPL2 high1 vss high2 vdd sg13_hv_pmos w={rise_w} l={rise_l}
XPL1 high0 vss high1 vdd sg13_hv_pmos w={rise_w} l={rise_l}
XPL0 out vss high0 vdd sg13_hv_pmos w={rise_w} l={rise_l}
.ends decoder_slow_driver

* Rising-edge hold. The output follows a fall of the input at once and a rise only after the
* input has stayed high for two slow stages, which sets the break-before-make gap and swallows
* a decode glitch shorter than that.
.subckt decoder_hold in out_n vdd vss
Xslow1 in late_n vdd vss decoder_slow_driver fall_l=4u rise_w=0.6u rise_l=4u  $ stacks of 4u: a hold of 23 ns at ff_3v6_m40C and 32 ns at ss_3v0_m40C, over the 15 ns glitch of 50 ns pin edges 4 ns apart
Xslow2 late_n late vdd vss decoder_slow_driver fall_l=4u rise_w=0.6u rise_l=4u
Xboth in late out_n vdd vss decoder_nand2
.ends decoder_hold


* Pin input with its threshold near 1.65 V: 1.68 V at ff_3v6_m40C, 1.39 V at ss_3v0_85C. The
* weak stage's gates take about 36 fF, and a 1 ns pin edge fed straight to them pushed its output
* to -2.6 V and 6.2 V at ff_3v6_m40C, so the pin reaches them through a series resistor.
.subckt decoder_input in out vdd vss
XR in gate vss rhigh w=0.5u l=136u  $ about 400 kohm, with the gates an RC of about 14 ns, keeps out within about 0.6 V of the rails with 1 ns pin edges
XN out gate vss vss sg13_hv_nmos w=0.3u l=16u  $ as weak as the PMOS, for the threshold
XP out gate vdd vdd sg13_hv_pmos w=0.3u l=8u  $ 7.5 nA with the pin at 3.0 V and vdd at 3.6 V, ff_3v6_85C
.ends decoder_input


.subckt decoder sel0 sel1 en mode s0 s0b s1 s1b s2 s2b s3 s3b park on onb fast fastb vdd vss

* INPUT STAGES
* A pin high at 3.0 V with vdd at 3.6 V leaves the input PMOS 0.6 V of gate drive, so the PMOS
* is long and narrow, and the NMOS is as weak to put the threshold near half the 3.3 V pin
* swing. A rising and a falling pin are then seen at about the same point of their edges, and
* the decode glitch of a two-bit change stays inside the hold at any pin edge.
Xsel0_in sel0 sel0_w vdd vss decoder_input
Xsel1_in sel1 sel1_w vdd vss decoder_input
Xen_in en en_w vdd vss decoder_input
Xmode_in mode mode_w vdd vss decoder_input
Xsel0_buf sel0_w sel0_p vdd vss decoder_inverter nmos_w=0.3u pmos_w=0.6u  $ half size, a light load on the input stage
Xsel1_buf sel1_w sel1_p vdd vss decoder_inverter nmos_w=0.3u pmos_w=0.6u  $ as sel0_buf
Xen_buf en_w en_p vdd vss decoder_inverter nmos_w=0.3u pmos_w=0.6u  $ as sel0_buf
Xmode_buf mode_w mode_p vdd vss decoder_inverter nmos_w=0.3u pmos_w=0.6u  $ as sel0_buf
Xsel0_inv sel0_p sel0_n vdd vss decoder_inverter
Xsel1_inv sel1_p sel1_n vdd vss decoder_inverter
Xen_inv en_p en_n vdd vss decoder_inverter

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
* Both edges of each select pair are slow. A slow turn-off lets the channel drain
* back through its own input while the gate still conducts, and a slow turn-on lets muxout share
* its charge with the new input gradually rather than kick it. s_kb is driven from close_k rather
* than from s_k, so both edges of a pair start together.
Xclose0 close0_n close0 vdd vss decoder_inverter
Xclose1 close1_n close1 vdd vss decoder_inverter
Xclose2 close2_n close2 vdd vss decoder_inverter
Xclose3 close3_n close3 vdd vss decoder_inverter
Xs0 close0_n s0 vdd vss decoder_slow_driver rise_l=3u  $ turn-off 3.6 ns, turn-on 7.7 ns (10 to 90%) at ff_3v6_m40C
Xs1 close1_n s1 vdd vss decoder_slow_driver rise_l=3u  $ as s0
Xs2 close2_n s2 vdd vss decoder_slow_driver rise_l=3u  $ as s0
Xs3 close3_n s3 vdd vss decoder_slow_driver rise_l=3u  $ as s0
Xs0b close0 s0b vdd vss decoder_slow_driver fall_l=3u  $ as s0, the slow stack on the fall
Xs1b close1 s1b vdd vss decoder_slow_driver fall_l=3u  $ as s0b
Xs2b close2 s2b vdd vss decoder_slow_driver fall_l=3u  $ as s0b
Xs3b close3 s3b vdd vss decoder_slow_driver fall_l=3u  $ as s0b
Xpark park_n park vdd vss decoder_inverter

* BIAS SWITCH DRIVE
Xon_pre en_p on_pre vdd vss decoder_inverter nmos_w=1.2u pmos_w=2.4u  $ one third of the output stage
Xon on_pre on vdd vss decoder_inverter nmos_w=4u pmos_w=8u  $ 0.1 pF of switch gates, edges under 0.5 ns at ss_3v0_85C
Xonb on onb vdd vss decoder_inverter nmos_w=4u pmos_w=8u  $ 0.1 pF of switch gates, edges under 0.5 ns at ss_3v0_85C
Xfast_pre mode_p fast_pre vdd vss decoder_inverter nmos_w=1.2u pmos_w=2.4u  $ one third of the output stage
Xfast fast_pre fast vdd vss decoder_inverter nmos_w=4u pmos_w=8u  $ 0.1 pF of switch gates, edges under 0.5 ns at ss_3v0_85C
Xfastb fast fastb vdd vss decoder_inverter nmos_w=4u pmos_w=8u  $ 0.1 pF of switch gates, edges under 0.5 ns at ss_3v0_85C

.ends decoder
