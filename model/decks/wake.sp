Daymux wake-up and power-down on channel 0
@includes@

* SOURCES
Vsrc0 src0 0 @level@
Vsrc1 src1 0 0.3
Vsrc2 src2 0 0.7
Vsrc3 src3 0 1.5
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Ven en 0 pwl(0 0 0.5u 0 0.505u {vctl} {fall} {vctl} {fall+5n} 0)
Vmode mode 0 {vctl*mode}

.param mode=@mode@
.param fall=@fall@
Xdut in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd 0 daymux

.control
set num_threads=1
save v(en) v(src0) v(@fb@) v(pad) @rtester[i]
* The longest time step is the view's (fit.py, TRANSISTOR_STEPS and MODEL_STEPS).
tran 2n @stop@ 0 @wake_tmax@
let en = v(en)
let src = v(src0)
let fb = v(@fb@)
let pad = v(pad)
let load = @rtester[i]
set wr_singlescale
set wr_vecnames
wrdata wake_@tag@.dat en src fb pad load
.endc
.end
