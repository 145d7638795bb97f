* Fixture for the model alone: the bench fixture's supply, load, bias current and 1 kohm
* sources, with plain capacitors in place of the kit's ESD diodes and bond-pad model.

* SUPPLIES
Vdd vdd 0 {vdd}

* PAD
Cbond pad 0 0.5p
Ctester pad 0 20p
Rtester pad 0 100k

* BIAS CURRENT
Vbench bench 0 3.3
Ibias bench ibias dc 10u
Cibias ibias 0 100p

* CHANNEL SOURCES
Rs0 src0 in0 1k
Rs1 src1 in1 1k
Rs2 src2 in2 1k
Rs3 src3 in3 1k
