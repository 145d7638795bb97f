Daymux closed-loop response from the channel 0 source to fb and the pad at 1.0 V
@includes@

* SOURCES
Vsrc0 src0 0 dc 1.0 ac 1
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
save v(src0) v(@fb@) v(pad)
ac dec 40 10k 1g
let src = v(src0)
let fb = v(@fb@)
let pad = v(pad)
set wr_singlescale
set wr_vecnames
wrdata ac_@tag@.dat src fb pad
.endc
.end
