Daymux settling of the 0.6 to 1.1 V step and back, channel 0
.include cells/daymux.spice
.include benches/fixture.spice

* SOURCES
Vsrc0 src0 0 pwl(0 0.6 1u 0.6 1.001u 1.1 2.5u 1.1 2.501u 0.6)
Vsrc1 src1 0 0.7
Vsrc2 src2 0 1.1
Vsrc3 src3 0 1.5
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Ven en 0 {vctl}
Vmode mode 0 {vctl*mode}

.param mode=1
Xdut in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd 0 daymux

.control
save v(src0) v(pad)
* 2 ns is the longest time step; the truncation-error control takes shorter ones through the
* edges and the ringing. Against 0.5 ns steps the settling times move by about 1 ns.
tran 0.5n 4u 0 2n
let src = v(src0)
let pad = v(pad)
set wr_singlescale
set wr_vecnames
wrdata step.dat src pad
.endc
.end
