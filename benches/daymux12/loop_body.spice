* Loop bench body of the 1.2 V port, shared by loop.sp and loop_rsil_shorted.sp
.include cells/daymux12.spice
.include benches/daymux12/fixture.spice

* SOURCES
Vsrc0 src0 0 0.35
Vsrc1 src1 0 0.3
Vsrc2 src2 0 0.4
Vsrc3 src3 0 0.5
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Ven en 0 {vctl}
Vmode mode 0 {vctl*mode}

.param mode=1
Xdut in0 in1 in2 in3 sel0 sel1 en mode ibias pad fb inn vdd 0 daymux12_open

* LOOP CUT
Vprobe fb inn dc 0 ac 1
Iprobe 0 inn dc 0 ac 0

* Each analysis starts from a freshly parsed circuit (reset, then its alters). An operating
* point that starts from the state of the analysis before it can fail where a clean start
* solves, as at ff_1v32_m40C in slow mode at 0.5 V.
.control
set wr_singlescale
set wr_vecnames
* input at 0.2 V
reset
alter vsrc0 dc = 0.2
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_v_0p2.dat vinn iprobe
reset
alter vsrc0 dc = 0.2
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_i_0p2.dat vinn iprobe

* input at 0.35 V
reset
alter vsrc0 dc = 0.35
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_v_0p35.dat vinn iprobe
reset
alter vsrc0 dc = 0.35
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_i_0p35.dat vinn iprobe

* input at 0.5 V
reset
alter vsrc0 dc = 0.5
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_v_0p5.dat vinn iprobe
reset
alter vsrc0 dc = 0.5
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 1g
let vinn = v(inn)
let iprobe = i(vprobe)
wrdata loop_i_0p5.dat vinn iprobe

.endc
