Daymux channel changes between the four sources
@includes@

* SOURCES
Vsrc0 src0 0 0.3
Vsrc1 src1 0 0.7
Vsrc2 src2 0 1.1
Vsrc3 src3 0 1.5
Vsel0 sel0 0 pwl(
@sel0_points@
+ )
Vsel1 sel1 0 pwl(
@sel1_points@
+ )
Ven en 0 {vctl}
Vmode mode 0 {vctl*mode}

.param mode=@mode@
Xdut in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd 0 daymux

.control
set num_threads=1
save v(sel0) v(sel1) v(src0) v(src1) v(src2) v(src3) v(pad)
* The longest time step is the view's (fit.py, TRANSISTOR_STEPS and MODEL_STEPS).
tran 0.5n @stop@ 0 @channel_tmax@
let sel0 = v(sel0)
let sel1 = v(sel1)
let src0 = v(src0)
let src1 = v(src1)
let src2 = v(src2)
let src3 = v(src3)
let pad = v(pad)
set wr_singlescale
set wr_vecnames
wrdata channel_@tag@.dat sel0 sel1 src0 src1 src2 src3 pad
.endc
.end
