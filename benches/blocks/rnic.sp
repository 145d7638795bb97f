RNIC amplifier with its bias and pad network, unity gain, loop gain by Tian's method
.include cells/rnic.spice
.include cells/bias12.spice
.include cells/padnet.spice
.include benches/fixture.spice

* CONTROL, from the 1.2 V domain
Von on 0 {vctl}
Vonb onb 0 0
Vfast fast 0 {vctl*mode}
Vfastb fastb 0 {vctl*(1-mode)}

* INPUT
Vsrc src0 0 dc 0.35 ac 0

* CIRCUIT
Xbias ibias on onb fast fastb vbp pg n1 n2 fb vdd 0 bias12
Xamp in0 inn fb vbp pg n1 n2 fbl fbr vdd 0 rnic
Xpadnet fb pad vdd 0 padnet
Vprobe fb inn dc 0 ac 1
Iprobe 0 inn dc 0 ac 0
Rnc1 src1 0 1k
Rnc2 src2 0 1k
Rnc3 src3 0 1k

.param mode=1
.control
set wr_singlescale
set wr_vecnames

* QUIESCENT POINT AT 0.35 V
op
print v(pad) v(fb) v(n1) v(n2) v(pg) v(fbl) v(fbr) v(vbp) v(xamp.mg) v(xamp.cs1) v(xamp.cs2) v(xamp.d2)
let idd_ua = -i(vdd) * 1e6
print idd_ua

* LOOP AT 0.2, 0.35 AND 0.5 V
alter vsrc dc = 0.2
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 1 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_v_0p2.dat vinn iprobe
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_i_0p2.dat vinn iprobe

alter vsrc dc = 0.35
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 1 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_v_0p35.dat vinn iprobe
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_i_0p35.dat vinn iprobe

alter vsrc dc = 0.5
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 1 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_v_0p5.dat vinn iprobe
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_i_0p5.dat vinn iprobe
.endc
.end
