* Loop bench body, shared by loop.sp and loop_rsil_shorted.sp
.include cells/daymux.spice
.include benches/fixture.spice

* SOURCES
Vsrc0 src0 0 1.0
Vsrc1 src1 0 0.3
Vsrc2 src2 0 0.7
Vsrc3 src3 0 1.5
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Ven en 0 {vctl}
Vmode mode 0 {vctl*mode}

.param mode=1
Xdut in0 in1 in2 in3 sel0 sel1 en mode ibias pad fb inn vdd 0 daymux_open

* LOOP CUT
Vprobe fb inn dc 0 ac 1
Iprobe 0 inn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
* input at 0.3 V
alter vsrc0 dc = 0.3
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1k 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_v_0p3.dat vinn iprobe
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_i_0p3.dat vinn iprobe

* input at 1.0 V
alter vsrc0 dc = 1.0
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1k 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_v_1p0.dat vinn iprobe
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_i_1p0.dat vinn iprobe

* input at 1.5 V
alter vsrc0 dc = 1.5
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1k 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_v_1p5.dat vinn iprobe
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_i_1p5.dat vinn iprobe
.endc
