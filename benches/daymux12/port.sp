Daymux12 whole port: channels, an input step, SEL changes, EN and MODE toggles
.include cells/daymux12.spice
.include benches/daymux12/fixture.spice

* SCHEDULE (us)
* 0 parked, 2 EN rises on channel 0, 12 channel 1, 16 channel 2, 20 channel 3,
* 24 channel 0, 28 its source steps to 0.45 V, 32 MODE toggles, 36 channel 2,
* 40 MODE back, 44 EN falls, 46 EN rises, then from 57 changes between channels 2 and 1 every
* 1.5 us, both pins moving: 20 ns edges from 57, 50 ns edges from 66, the pins together, sel1 4 ns
* behind and sel0 4 ns behind, each there and back; 75 end
* Levels span 0.2 to 0.5 V, no two channels within 50 mV of each other, so that a wrong channel
* misses its checkpoint by more than the 20 mV allowed.

* SOURCES
Vsrc0 src0 0 pwl(0 0.2 28u 0.2 28.001u 0.45)
Vsrc1 src1 0 0.3
Vsrc2 src2 0 0.4
Vsrc3 src3 0 0.5
Vsel0 sel0 0 pwl(0 0 12u 0 12.005u {vctl} 16u {vctl} 16.005u 0 20u 0 20.005u {vctl} 24u {vctl} 24.005u 0
+ 57u 0 57.02u {vctl} 58.5u {vctl} 58.52u 0 60u 0 60.02u {vctl} 61.5u {vctl} 61.52u 0
+ 63.004u 0 63.024u {vctl} 64.504u {vctl} 64.524u 0 66u 0 66.05u {vctl} 67.5u {vctl} 67.55u 0
+ 69u 0 69.05u {vctl} 70.5u {vctl} 70.55u 0 72.004u 0 72.054u {vctl} 73.504u {vctl} 73.554u 0)
Vsel1 sel1 0 pwl(0 0 16u 0 16.005u {vctl} 24u {vctl} 24.005u 0 36u 0 36.005u {vctl}
+ 57u {vctl} 57.02u 0 58.5u 0 58.52u {vctl} 60.004u {vctl} 60.024u 0 61.504u 0 61.524u {vctl}
+ 63u {vctl} 63.02u 0 64.5u 0 64.52u {vctl} 66u {vctl} 66.05u 0 67.5u 0 67.55u {vctl}
+ 69.004u {vctl} 69.054u 0 70.504u 0 70.554u {vctl} 72u {vctl} 72.05u 0 73.5u 0 73.55u {vctl})
Ven en 0 pwl(0 0 2u 0 2.005u {vctl} 44u {vctl} 44.005u 0 46u 0 46.005u {vctl})
Vmode mode 0 pwl(0 {vctl*mode} 32u {vctl*mode} 32.005u {vctl*(1-mode)} 40u {vctl*(1-mode)} 40.005u {vctl*mode})

.param mode=1
Xdut in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd 0 daymux12

.control
save v(pad) v(src0) v(src1) v(src2) v(src3) v(in0) v(in1) v(in2) v(in3) v(sel0) v(sel1) v(en) v(mode) v(vdd)
+ v(xdut.xopen.s0) v(xdut.xopen.s1) v(xdut.xopen.s2) v(xdut.xopen.s3)
+ v(xdut.xopen.s0b) v(xdut.xopen.s1b) v(xdut.xopen.s2b) v(xdut.xopen.s3b) v(xdut.xopen.park)
tran 2n 75u 0 20n
let pad = v(pad)
let src0 = v(src0)
let src1 = v(src1)
let src2 = v(src2)
let src3 = v(src3)
let in0 = v(in0)
let in1 = v(in1)
let in2 = v(in2)
let in3 = v(in3)
let sel0 = v(sel0)
let sel1 = v(sel1)
let en = v(en)
let mode = v(mode)
let vdd = v(vdd)
let s0 = v(xdut.xopen.s0)
let s1 = v(xdut.xopen.s1)
let s2 = v(xdut.xopen.s2)
let s3 = v(xdut.xopen.s3)
let s0b = v(xdut.xopen.s0b)
let s1b = v(xdut.xopen.s1b)
let s2b = v(xdut.xopen.s2b)
let s3b = v(xdut.xopen.s3b)
let park = v(xdut.xopen.park)
set wr_singlescale
set wr_vecnames
wrdata port.dat pad src0 src1 src2 src3 in0 in1 in2 in3 sel0 sel1 en mode vdd s0 s1 s2 s3 s0b s1b s2b s3b park
.endc
.end
