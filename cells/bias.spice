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
* In a rising slew of slow mode the pair steers fully, x falls and M6 turns off, so the pad
* overshoots while x climbs back. The clamp holds x at r6, the gate voltage of a copy of M6 run
* at about 1/100 of M6's resting current density, so x stays just below M6's threshold and the
* loop takes over as soon as the pad arrives. At rest x sits about 0.14 V above r6 (ss_3v0_m40C),
* so the clamp is nearly off. In fast mode the leg is open and r parked, because a clamped x keeps
* M6 on during the slew and slowed the fast rising step (89.7 against 63.9 ns at ss_3v0_85C), and
* r is parked powered down as well. The clamp's drain is on vdd rather than on, since with on the
* operating point of the loop bench at tt_3v3_27C in slow mode failed to converge.
XMRP rp vbp vdd vdd sg13_hv_pmos w=7u l=1u              $ 1 unit, 1.25 uA
XMRS r fast rp vdd sg13_hv_pmos w=2u l=0.5u              $ mode switch, opens the leg in fast mode
XMRC r r r6 vss sg13_hv_nmos w=2u l=1u                   $ copy of the clamp, so r6 sets the clamp level
XMR6 r6 r6 vss vss sg13_hv_nmos w=160u l=0.45u ng=16     $ copy of M6, four times as wide at 1/25 of its current
XCL vdd r x vss sg13_hv_nmos w=2u l=1u                   $ clamp, small so that its gate adds little to x
XPRF r fast vss vss sg13_hv_nmos w=1u l=0.5u             $ r to vss in fast mode
XPRD r onb vss vss sg13_hv_nmos w=1u l=0.5u              $ r to vss powered down

* fastb is kept for the interface; no leg needs the complement.
.ends bias
