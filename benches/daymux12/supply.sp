Daymux12 supply current and the settled pad, enabled, 0.35 V on channel 0
.include cells/daymux12.spice
.include benches/daymux12/fixture.spice

* SOURCES
Vsrc0 src0 0 0.35
Vsrc1 src1 0 0.3
Vsrc2 src2 0 0.4
Vsrc3 src3 0 0.5
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Ven en 0 {vctl}
Vmode mode 0 {vctl*mode}

.param mode=1
Xdut in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd 0 daymux12

.control
save i(vdd) v(pad)
tran 2n 3u
meas tran idd_avg avg i(vdd) from=2u to=3u
meas tran pad_v find v(pad) at=3u
meas tran pad_pp pp v(pad) from=2u to=3u
let idd_ma = -idd_avg*1e3
let pad_ripple_mv = pad_pp*1e3
echo "idd_ma = $&idd_ma"
echo "pad_ripple_mv = $&pad_ripple_mv"
.endc
.end
