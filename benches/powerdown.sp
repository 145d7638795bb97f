Daymux supply current powered down, sel and mode high at vctl and then at 3.0 V
.include cells/daymux.spice
.include benches/fixture.spice

* SOURCES
Vsrc0 src0 0 1.0
Vsrc1 src1 0 0.3
Vsrc2 src2 0 0.7
Vsrc3 src3 0 1.5
Vsel0 sel0 0 {vctl}
Vsel1 sel1 0 {vctl}
Ven en 0 0
Vmode mode 0 {vctl}

Xdut in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd 0 daymux

.control
save i(vdd) v(pad) v(xdut.xopen.vbp) v(xdut.xopen.x) v(xdut.xopen.g) v(xdut.xopen.a) v(xdut.fb)
+ v(xdut.xopen.muxout) v(xdut.xopen.xcore.cs) v(ibias) v(vdd)
+ @r.xdut.xopen.xrvd.r1[i] @r.xdut.xopen.xrvm.r1[i] @r.xdut.xopen.xrvb.r1[i] @r.xdut.xopen.xrvc.r1[i]
+ @r.xdut.xopen.xrvp.r1[i]
tran 10n 5u
meas tran idd_avg avg i(vdd) from=4u to=5u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"

* parked nodes
meas tran park_vbp find v(xdut.xopen.vbp) at=5u
meas tran park_x find v(xdut.xopen.x) at=5u
meas tran park_g find v(xdut.xopen.g) at=5u
meas tran park_a find v(xdut.xopen.a) at=5u
meas tran park_out find v(xdut.fb) at=5u
meas tran park_muxout find v(xdut.xopen.muxout) at=5u
meas tran park_cs find v(xdut.xopen.xcore.cs) at=5u
meas tran park_pad find v(pad) at=5u
meas tran park_ibias find v(ibias) at=5u

* block shares, from the current in each block's supply strap
meas tran share_decoder avg @r.xdut.xopen.xrvd.r1[i] from=4u to=5u
meas tran share_mux avg @r.xdut.xopen.xrvm.r1[i] from=4u to=5u
meas tran share_bias avg @r.xdut.xopen.xrvb.r1[i] from=4u to=5u
meas tran share_core avg @r.xdut.xopen.xrvc.r1[i] from=4u to=5u
meas tran share_padnet avg @r.xdut.xopen.xrvp.r1[i] from=4u to=5u
let share_decoder_na = share_decoder*1e9
let share_mux_na = share_mux*1e9
let share_bias_na = share_bias*1e9
let share_core_na = share_core*1e9
let share_padnet_na = share_padnet*1e9
echo "share_decoder_na = $&share_decoder_na"
echo "share_mux_na = $&share_mux_na"
echo "share_bias_na = $&share_bias_na"
echo "share_core_na = $&share_core_na"
echo "share_padnet_na = $&share_padnet_na"

* sel and mode high at 3.0 V, which leaves the input PMOS gate drive at the fast corners
alter vsel0 dc = 3.0
alter vsel1 dc = 3.0
alter vmode dc = 3.0
tran 10n 5u
meas tran idd_low_high_avg avg i(vdd) from=4u to=5u
meas tran share_decoder_low_high avg @r.xdut.xopen.xrvd.r1[i] from=4u to=5u
let idd_low_high_ua = -idd_low_high_avg*1e6
let share_decoder_low_high_na = share_decoder_low_high*1e9
echo "idd_low_high_ua = $&idd_low_high_ua"
echo "share_decoder_low_high_na = $&share_decoder_low_high_na"
.endc
.end
