* Two-stage buffer amplifier with split-length indirect compensation (Saxena and Baker,
* Indirect Compensation Technique for Low-Voltage CMOS Op-amps, section III.A). Cc returns
* from out to a, the low-impedance node between the split devices of the output-side mirror.
.subckt core inp inn out vbp x g a vdd vss

* TAIL
XMT cs vbp vdd vdd sg13_hv_pmos w=28u l=1u ng=4      $ 4 units of 7u/1u, 40 uA fast, 2:1 to the vbp diode

* INPUT PAIR
* Own n-well tied to cs. W/L 12 keeps the pair out of weak inversion in slow mode, so the
* mirror's gm stays above gm1 there. With gm4A equal to gm1 the split-node zero sits on the
* unity-gain frequency and the pole pair near 30 MHz is left with too little damping.
XM1 x inp cs cs sg13_hv_pmos w=24u l=2u ng=4         $ W L 48 um2 for offset, W/L 12
XM2 g inn cs cs sg13_hv_pmos w=24u l=2u ng=4         $ matched to XM1, takes the feedback

* SPLIT-LENGTH MIRROR
* Each side is a 2u device split into two 1u halves. The wide mirror (gm/Id near 15) puts
* the zero that the split node gives above the unity-gain frequency, and holds g near 0.65 V
* so the pair stays saturated at 0.3 V input.
XM3A g g d3 vss sg13_hv_nmos w=64u l=1u ng=4         $ diode side, upper half, W L 128 um2 a side for offset
XM3B d3 g vss vss sg13_hv_nmos w=64u l=1u ng=4       $ diode side, lower half
XM4A x g a vss sg13_hv_nmos w=64u l=1u ng=4          $ output side, saturated half above a
XM4B a g vss vss sg13_hv_nmos w=64u l=1u ng=4        $ output side, triode half below a, sets a near 30 mV

* OUTPUT STAGE
XM6 out x vss vss sg13_hv_nmos w=40u l=0.45u ng=4    $ 310 uA, saturated at 0.3 V out; a small gate, so x recovers quickly after a slew
XM7 out vbp vdd vdd sg13_hv_pmos w=224u l=1u ng=32   $ 32 units, 320 uA fast, 10 uA of it into the tester

* COMPENSATION
XCC a out cap_cmim w=34u l=34u                        $ 1.73 pF, top plate on a; f_u = gm1 / (pi Cc) near 20 MHz fast

.ends core
