.subckt mux4 in0 in1 in2 in3 s0 s0b s1 s1b s2 s2b s3 s3b park muxout vdd vss

* TRANSMISSION GATES
* The NMOS carries the gate over most of the range. Its worst case is 1.5 V at ss_3v0_85C,
* where 1 um of it measures 6.5 kohm and the PMOS beside it brings the pair to 5.4 kohm um.
XN0 in0 s0 muxout vss sg13_hv_nmos w=5u l=0.45u  $ 1.1 kohm worst case, under 2 kohm with margin
XP0 in0 s0b muxout vdd sg13_hv_pmos w=5u l=0.4u  $ as wide as the NMOS, lowers R near 1.5 V
XN1 in1 s1 muxout vss sg13_hv_nmos w=5u l=0.45u  $ as XN0
XP1 in1 s1b muxout vdd sg13_hv_pmos w=5u l=0.4u  $ as XP0
XN2 in2 s2 muxout vss sg13_hv_nmos w=5u l=0.45u  $ as XN0
XP2 in2 s2b muxout vdd sg13_hv_pmos w=5u l=0.4u  $ as XP0
XN3 in3 s3 muxout vss sg13_hv_nmos w=5u l=0.45u  $ as XN0
XP3 in3 s3b muxout vdd sg13_hv_pmos w=5u l=0.4u  $ as XP0

* PARK
XNpark muxout park vss vss sg13_hv_nmos w=1u l=0.45u  $ holds muxout at vss, small to load muxout little

.ends mux4
