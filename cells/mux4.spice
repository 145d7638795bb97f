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

* WIRE LOADS
Xcouple0 in0 muxout cparasitic c=3f  $ in0 route running beside muxout
Xcouple1 in1 muxout cparasitic c=3f  $ in1 route running beside muxout
Xcouple2 in2 muxout cparasitic c=3f  $ in2 route running beside muxout
Xcouple3 in3 muxout cparasitic c=3f  $ in3 route running beside muxout
Xwire0 in0 vss cparasitic c=10f  $ in0 route from the observed node, about 100 um
Xwire1 in1 vss cparasitic c=10f  $ in1 route from the observed node, about 100 um
Xwire2 in2 vss cparasitic c=10f  $ in2 route from the observed node, about 100 um
Xwire3 in3 vss cparasitic c=10f  $ in3 route from the observed node, about 100 um
Xwire_out muxout vss cparasitic c=5f  $ muxout bus joining the four gates and park

.ends mux4
