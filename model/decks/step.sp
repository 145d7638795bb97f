Daymux settling of the 0.6 to 1.1 V step and back, channel 0, fast mode
@includes@

* SOURCES
Vsrc0 src0 0 pwl(0 0.6 1u 0.6 1.001u 1.1 2.5u 1.1 2.501u 0.6)
Vsrc1 src1 0 0.7
Vsrc2 src2 0 1.1
Vsrc3 src3 0 1.5
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Ven en 0 {vctl}
Vmode mode 0 {vctl}

Xdut in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd 0 daymux

.control
set num_threads=1
save v(src0) v(pad)
tran 0.5n 4u
let src = v(src0)
let pad = v(pad)
set wr_singlescale
set wr_vecnames
wrdata step_@tag@.dat src pad
.endc
.end
