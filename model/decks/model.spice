* Daymux behavioural model in place of the transistors
.control
pre_osdi @osdi@
.endc

.subckt daymux in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd vss
Nport in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd vss daymux_va
.ends daymux

.model daymux_va daymux
@parameters@
