* Three-stage buffer amplifier for 1.2 V with reversed nested indirect compensation (Saxena and
* Baker, Indirect Compensation Technique for Low-Voltage CMOS Op-amps, section IV). Cc1 returns
* from out to fbr and Cc2 from n2 to fbl, the split nodes of the first stage's mirror.
.subckt rnic inp inn out vbp pg n1 n2 fbl fbr vdd vss

* STAGE 1 TAIL AND SPLIT-NODE SOURCES
* The two sources pass about 18 uA more through the upper split halves, so their source
* transconductance stays near three times gm1 and fbl and fbr stay low in impedance.
XMT cs1 vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4       $ 4 units of 4u/1u, 16 uA fast, wide for 0.13 V of headroom
XMSL mg vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=4       $ diode side, about 18 uA, matched to XMSR
XMSR n1 vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=4       $ output side, about 18 uA; 2 um long so it loads n1 little

* STAGE 1 PAIR
XM1 n1 inp cs1 cs1 sg13_lv_pmos w=40u l=1u ng=4        $ weak inversion, gm1 near 0.2 mS at 8 uA, W L 40 um2 for offset
XM2 mg inn cs1 cs1 sg13_lv_pmos w=40u l=1u ng=4        $ matched to XM1, takes the feedback

* SPLIT-LENGTH MIRROR
XM3A mg mg fbl vss sg13_lv_nmos w=40u l=2u ng=4        $ diode side, upper half; 2 um long for the output resistance at n1
XM3B fbl mg vss vss sg13_lv_nmos w=40u l=1u ng=4       $ diode side, lower half, holds fbl near 35 mV
XM4A n1 mg fbr vss sg13_lv_nmos w=40u l=2u ng=4        $ output side, upper half; gA 3.1 to 3.5 times gm1 at 26 uA
XM4B fbr mg vss vss sg13_lv_nmos w=40u l=1u ng=4       $ output side, lower half below fbr

* STAGE 2
* Non-inverting from n1: n2 is the drain of the device driven by the mirror's gate line.
XMT2 cs2 vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=10     $ 10 units, 40 uA fast
XM5 d2 n1 cs2 cs2 sg13_lv_pmos w=32u l=0.5u ng=4       $ 18 uA; W/L 64 against 24 for XM6, so n1 sits 35 to 85 mV above mg and XM4A leaves triode
XM6 n2 mg cs2 cs2 sg13_lv_pmos w=24u l=1u ng=4        $ 24 uA; 1 um long for the resistance at n2, source-gate near 0.55 V leaves the tail 0.17 V at 1.08 V
XM7 d2 d2 vss vss sg13_lv_nmos w=8u l=1u ng=2          $ load diode, sets stage 3's bias; 1 um long, so its threshold follows XM8 over the corners
XM8 n2 d2 vss vss sg13_lv_nmos w=16u l=2u ng=4         $ load, 2 um long for stage 2's gain; carries 1.2 to 2.2 times XM7's current

* STAGE 3
* The PMOS gate follows the stage 2 load through XM9 and its diode, so both output gates move
* together while the quiescent current stays a ratio of stage 2's tail.
XM9 pg d2 vss vss sg13_lv_nmos w=2u l=1u               $ 4.6 uA, a quarter of XM7; narrow, since it stands across the supply powered down
XM10 pg pg vdd vdd sg13_lv_pmos w=2u l=0.5u            $ diode of the output PMOS
XMN out n2 vss vss sg13_lv_nmos w=72u l=0.75u ng=12    $ sinks what XMP sources; 0.75 um for gain at 0.2 V out, 72 um so n2 stays near d2 for XM8
XMP out pg vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12     $ 30 times XM10, 135 uA; 0.5 um long for its off current

* COMPENSATION
XCC1 fbr out cap_cmim w=41u l=41u                      $ 2.52 pF, top plate on fbr
XCC2 fbl n2 cap_cmim w=55u l=55u                       $ 4.5 pF, top plate on fbl; damps the n2 and out pair with rsil shorted

.ends rnic
