.subckt mux12 in0 in1 in2 in3 s0 s0b s1 s1b s2 s2b s3 s3b park muxout vdd vss

* TRANSMISSION GATES
* The gate is weakest at the top of the range at ss_1v08_m40C, where the NMOS has 0.58 V of gate
* drive and the PMOS, its well at vdd, hardly conducts. There the gate measures 3.5 kohm with the
* bench's 10 uA, and three off channels in phase at 10 MHz, with 3 fF of coupling each, are
* 55.0 dB down.
XN0 in0 s0 muxout vss sg13_lv_nmos w=16u l=0.13u ng=4  $ four times 4u, for the rejection at 0.5 V
XP0 in0 s0b muxout vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ twice the NMOS; 59 kohm at 0.5 V and ss_1v08_m40C, 2.7 kohm at tt_1v2_27C
XN1 in1 s1 muxout vss sg13_lv_nmos w=16u l=0.13u ng=4  $ as XN0
XP1 in1 s1b muxout vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ as XP0
XN2 in2 s2 muxout vss sg13_lv_nmos w=16u l=0.13u ng=4  $ as XN0
XP2 in2 s2b muxout vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ as XP0
XN3 in3 s3 muxout vss sg13_lv_nmos w=16u l=0.13u ng=4  $ as XN0
XP3 in3 s3b muxout vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ as XP0

* PARK
XNpark muxout park vss vss sg13_hv_nmos w=1u l=0.45u  $ sg13_hv, as the port's other park switches; only holds muxout, small to load it little

* POWERED DOWN
* With every s low, every sb at vdd, park high and muxout at vss, the sg13_lv devices that stand
* across the supply are the four PMOS, their well and gate at vdd and their source and drain at
* 0.2 to 0.5 V and 0 V. At ff_1v32_85C each draws 0.77 nA (0.51 nA well, 0.26 nA gate) with its
* input at 0.5 V, and 0.89 nA (0.57 and 0.32 nA) at 0.2 V, so up to 3.6 nA for the four. The
* gate share comes through the decoder's sb drivers, so the block bench's idd_off_na (2.3 nA)
* counts only the wells. The off NMOS pass 22 nA each from an input at 0.5 V into the parked
* muxout (13 nA at 0.2 V), which loads the observed node but not the supply.

.ends mux12
