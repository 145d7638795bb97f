Daymux model DC transfer from the channel 0 source to the pad, 0.3 to 1.5 V in 1 mV steps
@includes@
.param vdd=@vdd@ vctl=@vctl@

* SOURCES
Vsrc0 src0 0 1.0
Vsrc1 src1 0 0.3
Vsrc2 src2 0 0.7
Vsrc3 src3 0 1.5
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Ven en 0 {vctl}
Vmode mode 0 {vctl*mode}

.param mode=@mode@
Xdut in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd 0 daymux

.control
set num_threads=1
dc vsrc0 0.3 1.5 1m
let pad = v(pad)
set wr_singlescale
set wr_vecnames
wrdata dc_@tag@.dat pad
.endc
.end
