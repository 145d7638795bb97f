* Bias mirror with the MODE legs and the power-down park switches.
.subckt bias ibias on onb fast fastb vbp x g a out vdd vss

* IBIAS DIODE
* Stays conducting when powered down, so the pin and its cable need no recharge on wake.
XMB0 ibias ibias vss vss sg13_hv_nmos w=8u l=2u ng=4    $ 4 units of 2u/2u, 2.5 uA each from the 10 uA bench current

* MODE LEGS
XMB1 n1 ibias vss vss sg13_hv_nmos w=2u l=2u             $ 1 unit, 2.5 uA, slow and fast
XSW1 vbp on n1 vss sg13_hv_nmos w=4u l=0.5u              $ enable switch, tens of mV at 2.5 uA
XMB2 n2 ibias vss vss sg13_hv_nmos w=14u l=2u ng=7       $ 7 units, 17.5 uA more in fast mode, 8:1 in all
XSW2 n3 fast n2 vss sg13_hv_nmos w=4u l=0.5u ng=2        $ mode switch
XSW3 vbp on n3 vss sg13_hv_nmos w=4u l=0.5u ng=2         $ enable switch

* VBP DIODE
XMP0 vbp vbp vdd vdd sg13_hv_pmos w=14u l=1u ng=2        $ 2 units of 7u/1u, 20 uA fast and 2.5 uA slow

* PARK SWITCHES
* vbp at vdd turns off the tail and the output source. x, g and a go to vss with both pair
* gates low, so no path runs through the pair, and out is pulled low on its own.
XPV vbp on vdd vdd sg13_hv_pmos w=2u l=0.5u              $ vbp to vdd
XPX x onb vss vss sg13_hv_nmos w=1u l=0.5u               $ x to vss, output NMOS off
XPG g onb vss vss sg13_hv_nmos w=1u l=0.5u               $ g to vss
XPA a onb vss vss sg13_hv_nmos w=1u l=0.5u               $ a to vss
XPO out onb vss vss sg13_hv_nmos w=8u l=0.5u ng=2        $ out low, about 300 ohm, pad below 20 mV within 50 ns

* X CLAMP
* In a rising slew the output source charges the pad while x falls to vss and M6 is off. The
* clamp holds x one clamp threshold below the ibias diode level (0.17 V at ss_3v0_m40C), so M6
* comes back sooner and the pad overshoots less. Its drain is on, which is at vss powered down,
* so it draws nothing parked.
XCL on ibias x vss sg13_hv_nmos w=4u l=0.45u            $ small, so its gate adds little to x; off at rest, where x sits near the M6 Vgs

* fastb is kept for the interface; no leg needs the complement.
.ends bias
