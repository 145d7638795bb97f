* Bias for the 1.2 V amplifier: MODE legs into the PMOS line, and the power-down park switches.
.subckt bias12 ibias on onb fast fastb vbp pg n1 n2 out vdd vss

* IBIAS DIODE
* Stays conducting when powered down, so the pin and its cable need no recharge on wake.
XMB0 ibias ibias vss vss sg13_lv_nmos w=20u l=2u ng=10  $ 10 units of 2u/2u, 1 uA each

* MODE LEGS
XMB1 l1 ibias vss vss sg13_lv_nmos w=2u l=2u             $ 1 unit, 1 uA, slow and fast
XSW1 vbp on l1 vss sg13_hv_nmos w=2u l=0.5u              $ enable switch
XMB2 l2 ibias vss vss sg13_lv_nmos w=14u l=2u ng=7       $ 7 units, 7 uA more in fast mode, 8:1 in all
XSW2 l3 fast l2 vss sg13_hv_nmos w=8u l=0.5u ng=2        $ mode switch, wide for 1.08 V of drive
XSW3 vbp on l3 vss sg13_hv_nmos w=8u l=0.5u ng=2         $ enable switch

* VBP DIODE
XMP0 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2         $ 2 units of 4u/1u, 8 uA fast and 1 uA slow

* PARK SWITCHES
* vbp and pg at vdd turn off every PMOS source and the output PMOS. n1 and n2 go to vss, so
* stage 2 and the output NMOS stay off, and out is pulled low on its own.
XPV vbp on vdd vdd sg13_hv_pmos w=2u l=0.5u              $ vbp to vdd
XPP pg on vdd vdd sg13_hv_pmos w=2u l=0.5u               $ pg to vdd
XPN1 n1 onb vss vss sg13_hv_nmos w=1u l=0.5u             $ n1 to vss
XPN2 n2 onb vss vss sg13_hv_nmos w=1u l=0.5u             $ n2 to vss
XPO out onb vss vss sg13_hv_nmos w=20u l=0.5u ng=4       $ out low

* fastb is kept for the interface; no leg needs the complement.
.ends bias12
