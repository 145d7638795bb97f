Daymux12 supply current powered down, sel and mode high at vctl
.include cells/daymux12.spice
.include benches/daymux12/fixture.spice

* SOURCES
* The control pins stay at 1.2 V while vdd moves, so at 1.32 V the high pins leave 0.12 V of
* gate drive on the decoder's input PMOS.
Vsrc0 src0 0 0.35
Vsrc1 src1 0 0.3
Vsrc2 src2 0 0.4
Vsrc3 src3 0 0.5
Vsel0 sel0 0 {vctl}
Vsel1 sel1 0 {vctl}
Ven en 0 0
Vmode mode 0 {vctl}

Xdut in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd 0 daymux12

.control
save i(vdd) v(pad) v(xdut.xopen.vbp) v(xdut.xopen.pg) v(xdut.xopen.n1) v(xdut.xopen.n2) v(xdut.fb)
+ v(xdut.xopen.muxout) v(ibias) v(vdd)
+ @r.xdut.xopen.xrvd.r1[i] @r.xdut.xopen.xrvm.r1[i] @r.xdut.xopen.xrvb.r1[i] @r.xdut.xopen.xrva.r1[i]
+ @r.xdut.xopen.xrvp.r1[i]
tran 10n 5u
meas tran idd_avg avg i(vdd) from=4u to=5u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"

* parked nodes
meas tran park_vbp find v(xdut.xopen.vbp) at=5u
meas tran park_pg find v(xdut.xopen.pg) at=5u
meas tran park_n1 find v(xdut.xopen.n1) at=5u
meas tran park_n2 find v(xdut.xopen.n2) at=5u
meas tran park_out find v(xdut.fb) at=5u
meas tran park_muxout find v(xdut.xopen.muxout) at=5u
meas tran park_pad find v(pad) at=5u
meas tran park_ibias find v(ibias) at=5u

* block shares, from the current in each block's supply strap
meas tran share_decoder avg @r.xdut.xopen.xrvd.r1[i] from=4u to=5u
meas tran share_mux avg @r.xdut.xopen.xrvm.r1[i] from=4u to=5u
meas tran share_bias avg @r.xdut.xopen.xrvb.r1[i] from=4u to=5u
meas tran share_amp avg @r.xdut.xopen.xrva.r1[i] from=4u to=5u
meas tran share_padnet avg @r.xdut.xopen.xrvp.r1[i] from=4u to=5u
let share_decoder_na = share_decoder*1e9
let share_mux_na = share_mux*1e9
let share_bias_na = share_bias*1e9
let share_amp_na = share_amp*1e9
let share_padnet_na = share_padnet*1e9
echo "share_decoder_na = $&share_decoder_na"
echo "share_mux_na = $&share_mux_na"
echo "share_bias_na = $&share_bias_na"
echo "share_amp_na = $&share_amp_na"
echo "share_padnet_na = $&share_padnet_na"
.endc
.end
