Reset test with the clock running
=================================

The first reset test ran the clock through reset while the inputs were unknown. A copy of the
RTL with fast left out of the reset, the failure named in the design review (P7), still gave no
unknown output, because the edges during reset loaded fast from the request register, which is
reset. The test now holds a second group of copies with no clock edge until after the release,
so a register left out of the reset is still x when the outputs are read. With fast left out of
the reset it counts 16 unknown outputs, and 0 on the design.
