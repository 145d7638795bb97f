Amplifier with its bias and pad network, unity gain, loop gain by Tian's method
.include cells/core.spice
.include cells/bias.spice
.include cells/padnet.spice
.include benches/fixture.spice

* CONTROL, as the decoder drives it
Von on 0 {vdd}
Vonb onb 0 0
Vfast fast 0 {vdd*mode}
Vfastb fastb 0 {vdd*(1-mode)}

* INPUT
Vsrc src0 0 dc 1.0 ac 0

* CIRCUIT
Xbias ibias on onb fast fastb vbp x g a fb vdd 0 bias
Xcore in0 inn fb vbp x g a vdd 0 core
Xpadnet fb pad vdd 0 padnet
Vprobe fb inn dc 0 ac 1
Iprobe 0 inn dc 0 ac 0
Rnc1 src1 0 1k
Rnc2 src2 0 1k
Rnc3 src3 0 1k

.param mode=1
.control
op
print v(pad) v(in0) v(fb) v(x) v(g) v(a) v(vbp) v(xcore.cs)
let idd = -i(vdd)
print idd
let vos = v(pad) - v(in0)
print vos

set wr_singlescale
set wr_vecnames
ac dec 40 1k 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_v_1p0.dat vinn iprobe
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_i_1p0.dat vinn iprobe
.endc
.end
