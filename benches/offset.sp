Daymux input offset at 1.0 V on channel 0, at the operating point with the port awake
.include cells/daymux.spice
.include benches/fixture.spice

* SOURCES
Vsrc0 src0 0 1.0
Vsrc1 src1 0 0.3
Vsrc2 src2 0 0.7
Vsrc3 src3 0 1.5
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Ven en 0 {vctl}
Vmode mode 0 {vctl*mode}

.param mode=1
Xdut in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd 0 daymux

* The pad is read at the operating point with the port awake. The direct Newton iteration is
* skipped: where it fails it leaves NaN node voltages, from which every later method would start.
* Gmin stepping starts clean, and source stepping and the simulator's transient operating point
* follow it if it fails. All 60 runs of tt_3v3_27C and of ff_3v6_m40C converged by gmin stepping,
* within 0.7 uV of the pad read 3 us after a wake from power-down, in 6.6 s against 15.7 s for
* one run at tt_3v3_27C alone on the machine.
.option noopiter

.control
op
let offset_mv = (v(pad) - v(src0))*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
