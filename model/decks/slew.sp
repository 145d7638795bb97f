Daymux large step, 0.3 to 1.5 V and back, channel 0
@includes@

* SOURCES
Vsrc0 src0 0 pwl(0 0.3 0.2u 0.3 0.201u 1.5 2.2u 1.5 2.201u 0.3)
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
save v(src0) v(@fb@) v(pad)
tran 2n 4.2u
let src = v(src0)
let fb = v(@fb@)
let pad = v(pad)
set wr_singlescale
set wr_vecnames
wrdata slew_@tag@.dat src fb pad
.endc
.end
