Daymux12 input offset at 0.35 V on channel 0, read after a wake-up
.include cells/daymux12.spice
.include benches/daymux12/fixture.spice

* SOURCES
Vsrc0 src0 0 0.35
Vsrc1 src1 0 0.3
Vsrc2 src2 0 0.4
Vsrc3 src3 0 0.5
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Ven en 0 pwl(0 0 1u 0 1.005u {vctl})
Vmode mode 0 {vctl*mode}

.param mode=1
Xdut in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd 0 daymux12

* The port starts powered down, where every node is parked, and wakes at 1 us, as the 3.3 V
* port's offset bench does, so that no operating point has to find the decoder's levels. The
* pad is read over the fifth microsecond.
.control
save v(pad) v(src0)
tran 10n 5u 0 50n
meas tran pad_settled avg v(pad) from=4u to=5u
meas tran src_settled avg v(src0) from=4u to=5u
let offset_mv = (pad_settled - src_settled)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
