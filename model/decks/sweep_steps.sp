Daymux model steps between every pair of levels on a 0.1 V grid from 0.3 to 1.5 V, channel 0
@includes@
.param vdd=@vdd@ vctl=@vctl@
.options reltol=1e-5 vntol=1e-8

* SOURCES
Vsrc0 src0 0 pwl(
@src_points@
+ )
Vsrc1 src1 0 0.7
Vsrc2 src2 0 1.1
Vsrc3 src3 0 1.5
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Ven en 0 {vctl}
Vmode mode 0 {vctl*mode}

.param mode=@mode@
Xdut in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd 0 daymux

.control
set num_threads=1
tran @tstep@ @stop@
let src = v(src0)
let pad = v(pad)
set wr_singlescale
set wr_vecnames
wrdata steps_@tag@.dat src pad
.endc
.end
