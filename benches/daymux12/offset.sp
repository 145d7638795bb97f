Daymux12 input offset at 0.35 V on channel 0, at the operating point with the port awake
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

* As the 3.3 V port's offset bench, the pad is read at the operating point with the port awake,
* and the direct Newton iteration is skipped, since where it fails it leaves NaN node voltages
* from which every later method would start. Of the 60 runs at tt_1v2_27C, 40 converged by gmin
* stepping, 19 by source stepping after it and one by the simulator's transient operating point,
* each within 0.1 uV of the pad read 3 us after a wake from power-down.
.option noopiter

.control
op
let offset_mv = (v(pad) - v(src0))*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
