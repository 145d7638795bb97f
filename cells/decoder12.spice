* GATE LIBRARY
* The 3.3 V decoder's gates in sg13_hv, whose off current at 1.32 V is far below that of
* sg13_lv. At 1.08 V and -40 C these devices have only about 0.3 V of overdrive, so every long
* device of the 3.3 V cell is shortened here.

.subckt decoder12_inverter in out vdd vss nmos_w=0.6u nmos_l=0.45u pmos_w=1.2u pmos_l=0.4u
XN out in vss vss sg13_hv_nmos w={nmos_w} l={nmos_l}
XP out in vdd vdd sg13_hv_pmos w={pmos_w} l={pmos_l}
.ends decoder12_inverter

.subckt decoder12_nand2 a b out vdd vss
XNA out a mid vss sg13_hv_nmos w=1.2u l=0.45u  $ two in series
XNB mid b vss vss sg13_hv_nmos w=1.2u l=0.45u
XPA out a vdd vdd sg13_hv_pmos w=1.2u l=0.4u
XPB out b vdd vdd sg13_hv_pmos w=1.2u l=0.4u
.ends decoder12_nand2

.subckt decoder12_nand3 a b c out vdd vss
XNA out a mid1 vss sg13_hv_nmos w=1.8u l=0.45u  $ three in series
XNB mid1 b mid2 vss sg13_hv_nmos w=1.8u l=0.45u
XNC mid2 c vss vss sg13_hv_nmos w=1.8u l=0.45u
XPA out a vdd vdd sg13_hv_pmos w=1.2u l=0.4u
XPB out b vdd vdd sg13_hv_pmos w=1.2u l=0.4u
XPC out c vdd vdd sg13_hv_pmos w=1.2u l=0.4u
.ends decoder12_nand3

* Slow driver. Small switches at the rails and stacks of four devices with their gates on the
* rails between them and the output, so the output slews at the stack's current. A long device
* whose gate takes a fast edge couples that edge into its drain through its channel charge, so
* none is used.
.subckt decoder12_slow_driver in out vdd vss fall_w=0.3u fall_l=1.5u rise_w=0.6u rise_l=1.5u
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
.ends decoder12_slow_driver

* Rising-edge hold. The output follows a fall of the input at once and a rise only after the
* input has stayed high for two slow stages, which sets the break-before-make gap and swallows
* a decode glitch shorter than that.
.subckt decoder12_hold in out_n vdd vss
Xslow1 in late_n vdd vss decoder12_slow_driver  $ stacks of 1.5u: a hold of 21 ns at ff_1v32_m40C over the 5 ns glitch of 50 ns pin edges 4 ns apart, 59 ns at ss_1v08_m40C
Xslow2 late_n late vdd vss decoder12_slow_driver
Xboth in late out_n vdd vss decoder12_nand2
.ends decoder12_hold

* Pin input with its threshold near 0.6 V: 0.52 V at ss_1v08_m40C, 0.57 V at tt_1v2_27C and
* 0.63 V at ff_1v32_m40C, following vdd/2. The pin reaches the weak stage through a series
* resistor, which keeps a 1 ns pin edge from coupling through its gates and pushing out beyond
* the rails.
.subckt decoder12_input in out vdd vss
XR in gate vss rhigh w=0.5u l=136u  $ about 400 kohm, with the gates an RC of a few ns
XN out gate vss vss sg13_hv_nmos w=0.3u l=4u  $ half as strong as the PMOS, for the threshold
XP out gate vdd vdd sg13_hv_pmos w=0.3u l=2u  $ L 8u of the 3.3 V cell is too slow at 1.08 V; a 1.2 V high leaves it at most 0.12 V of drive
.ends decoder12_input


.subckt decoder12 sel0 sel1 en mode s0 s0b s1 s1b s2 s2b s3 s3b park on onb fast fastb vdd vss

* INPUT STAGES
* The threshold near half the pin swing lets a rising and a falling pin be seen at about the
* same point of their edges, so the decode glitch of a two-bit change stays inside the hold at
* any pin edge.
Xsel0_in sel0 sel0_w vdd vss decoder12_input
Xsel1_in sel1 sel1_w vdd vss decoder12_input
Xen_in en en_w vdd vss decoder12_input
Xmode_in mode mode_w vdd vss decoder12_input
Xsel0_buf sel0_w sel0_p vdd vss decoder12_inverter nmos_w=0.3u pmos_w=0.6u  $ half size, a light load on the input stage
Xsel1_buf sel1_w sel1_p vdd vss decoder12_inverter nmos_w=0.3u pmos_w=0.6u  $ as sel0_buf
Xen_buf en_w en_p vdd vss decoder12_inverter nmos_w=0.3u pmos_w=0.6u  $ as sel0_buf
Xmode_buf mode_w mode_p vdd vss decoder12_inverter nmos_w=0.3u pmos_w=0.6u  $ as sel0_buf
Xsel0_inv sel0_p sel0_n vdd vss decoder12_inverter
Xsel1_inv sel1_p sel1_n vdd vss decoder12_inverter
Xen_inv en_p en_n vdd vss decoder12_inverter

* CHANNEL REQUESTS
Xrequest0 en_p sel1_n sel0_n request0_n vdd vss decoder12_nand3
Xrequest1 en_p sel1_n sel0_p request1_n vdd vss decoder12_nand3
Xrequest2 en_p sel1_p sel0_n request2_n vdd vss decoder12_nand3
Xrequest3 en_p sel1_p sel0_p request3_n vdd vss decoder12_nand3

* BREAK BEFORE MAKE
* Every element opens within a few gate delays of its request falling and closes only after the
* hold, so the old gate and park are open before the next element closes. No feedback is used,
* so the operating point is unique.
Xrequest0_inv request0_n request0 vdd vss decoder12_inverter
Xrequest1_inv request1_n request1 vdd vss decoder12_inverter
Xrequest2_inv request2_n request2 vdd vss decoder12_inverter
Xrequest3_inv request3_n request3 vdd vss decoder12_inverter
Xhold0 request0 close0_n vdd vss decoder12_hold
Xhold1 request1 close1_n vdd vss decoder12_hold
Xhold2 request2 close2_n vdd vss decoder12_hold
Xhold3 request3 close3_n vdd vss decoder12_hold
Xhold_park en_n park_n vdd vss decoder12_hold

* GATE DRIVERS
* Both edges of each select pair are slow, the turn-on slower than the turn-off, as in the 3.3 V
* decoder. s_kb is driven from close_k rather than from s_k, so both edges of a pair start
* together.
Xclose0 close0_n close0 vdd vss decoder12_inverter
Xclose1 close1_n close1 vdd vss decoder12_inverter
Xclose2 close2_n close2 vdd vss decoder12_inverter
Xclose3 close3_n close3 vdd vss decoder12_inverter
Xs0 close0_n s0 vdd vss decoder12_slow_driver fall_w=1u fall_l=0.45u rise_w=1.2u rise_l=0.5u  $ edges of 3.8 ns off and 12 ns on (10 to 90%) at ss_1v08_m40C, 1.5 and 4.0 ns at ff_1v32_m40C
Xs1 close1_n s1 vdd vss decoder12_slow_driver fall_w=1u fall_l=0.45u rise_w=1.2u rise_l=0.5u  $ as s0
Xs2 close2_n s2 vdd vss decoder12_slow_driver fall_w=1u fall_l=0.45u rise_w=1.2u rise_l=0.5u  $ as s0
Xs3 close3_n s3 vdd vss decoder12_slow_driver fall_w=1u fall_l=0.45u rise_w=1.2u rise_l=0.5u  $ as s0
Xs0b close0 s0b vdd vss decoder12_slow_driver fall_w=0.5u fall_l=0.45u rise_w=3u rise_l=0.4u  $ twice the load of s0, on the PMOS gates
Xs1b close1 s1b vdd vss decoder12_slow_driver fall_w=0.5u fall_l=0.45u rise_w=3u rise_l=0.4u  $ as s0b
Xs2b close2 s2b vdd vss decoder12_slow_driver fall_w=0.5u fall_l=0.45u rise_w=3u rise_l=0.4u  $ as s0b
Xs3b close3 s3b vdd vss decoder12_slow_driver fall_w=0.5u fall_l=0.45u rise_w=3u rise_l=0.4u  $ as s0b
Xpark park_n park vdd vss decoder12_inverter

* BIAS SWITCH DRIVE
Xon_pre en_p on_pre vdd vss decoder12_inverter nmos_w=1.2u pmos_w=2.4u  $ one third of the output stage
Xon on_pre on vdd vss decoder12_inverter nmos_w=4u pmos_w=8u  $ 0.1 pF of switch gates
Xonb on onb vdd vss decoder12_inverter nmos_w=4u pmos_w=8u  $ 0.1 pF of switch gates
Xfast_pre mode_p fast_pre vdd vss decoder12_inverter nmos_w=1.2u pmos_w=2.4u  $ one third of the output stage
Xfast fast_pre fast vdd vss decoder12_inverter nmos_w=4u pmos_w=8u  $ 0.1 pF of switch gates
Xfastb fast fastb vdd vss decoder12_inverter nmos_w=4u pmos_w=8u  $ 0.1 pF of switch gates

.ends decoder12
