* core, extracted by Magic
.subckt core inp inn out vbp x g a vdd vss
X0 cs inp x cs sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=6u l=2u
X1 x inp cs cs sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=6u l=2u
X2 cs inn g cs sg13_hv_pmos ad=1p pd=6u as=1p ps=6u w=6u l=2u
X3 x g a vss sg13_hv_nmos ad=1p pd=8u as=1p ps=8u w=8u l=1u
X4 a g vss vss sg13_hv_nmos ad=1p pd=8u as=1p ps=8u w=8u l=1u
X5 g g d3 vss sg13_hv_nmos ad=1p pd=8u as=1p ps=8u w=8u l=1u
X6 out x vss vss sg13_hv_nmos ad=1p pd=10u as=1p ps=10u w=10u l=0.45u
X7 out vbp vdd vdd sg13_hv_pmos ad=1p pd=7u as=1p ps=7u w=7u l=1u
X8 cs vbp vdd vdd sg13_hv_pmos ad=1p pd=7u as=1p ps=7u
+ w=7u l=1u
X9 vss vss vss vss sg13_hv_nmos ad=1p pd=8u as=0 ps=0 w=8u l=1u
X10 a out cap_cmim l=34u w=34u
Cw0 x vss 2.5e-15
Cw1 a out 3f
.ends
