Daymux12 wake-up from power-down, 0.35 V on channel 0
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

.control
save v(en) v(pad)
* 10 ns is the longest time step; the truncation-error control takes shorter ones through the
* wake. Against 1 ns steps the fast wake moved by under 1% (0.237 to 0.239 us at tt_1v2_27C,
* 0.317 to 0.319 us at ss_1v08_m40C), and the slow wake read the same to three figures.
tran 1n 11u 0 10n
let en = v(en)
let pad = v(pad)
set wr_singlescale
set wr_vecnames
wrdata wake.dat en pad
.endc
.end
