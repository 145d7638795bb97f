Daymux12 closed-loop response from the channel 0 source to the pad at 0.2, 0.35 and 0.5 V
.include cells/daymux12.spice
.include benches/daymux12/fixture.spice

* SOURCES
Vsrc0 src0 0 dc 0.35 ac 1
Vsrc1 src1 0 0.3
Vsrc2 src2 0 0.4
Vsrc3 src3 0 0.5
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Ven en 0 {vctl}
Vmode mode 0 {vctl*mode}

.param mode=1
Xdut in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd 0 daymux12

* Each analysis starts from a freshly parsed circuit, as in the loop bench.
.control
set wr_singlescale
set wr_vecnames
* input at 0.2 V
reset
alter vsrc0 dc = 0.2
ac dec 20 10k 1g
let pad = v(pad)
let src = v(src0)
wrdata closed_loop_0p2.dat pad src

* input at 0.35 V
reset
alter vsrc0 dc = 0.35
ac dec 20 10k 1g
let pad = v(pad)
let src = v(src0)
wrdata closed_loop_0p35.dat pad src

* input at 0.5 V
reset
alter vsrc0 dc = 0.5
ac dec 20 10k 1g
let pad = v(pad)
let src = v(src0)
wrdata closed_loop_0p5.dat pad src
.endc
.end
