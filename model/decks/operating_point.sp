Daymux operating point at 1.0 V on channel 0
.include HEADER
.include NETLIST
.include ROOT/cells/daymux.spice
.include ROOT/benches/fixture.spice

* SOURCES
Vsrc0 src0 0 1.0
Vsrc1 src1 0 0.7
Vsrc2 src2 0 1.1
Vsrc3 src3 0 1.5
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Ven en 0 {vctl}
Vmode mode 0 {vctl*mode}

.param mode=1
Xdut in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd 0 daymux
.end
