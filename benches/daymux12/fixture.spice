* Bench fixture of the 1.2 V port: supplies, pad ESD on a 1.2 V pad ring, bond capacitance,
* tester load, bias current and the 1 kohm channel sources. Decks drive src0..src3 and the
* control pins from the 1.2 V control domain {vctl}.

* SUPPLIES
Vdd vdd 0 {vdd}
Vring ring 0 {vdd}                          $ pad-ring supply, kept out of the port's supply current

* PAD
Xesdp ring pad 0 diodevdd_2kv
Xesdn ring pad 0 diodevss_2kv
Xbond pad 0 cparasitic c=0.5p               $ bond wire and pad
Ctester pad 0 20p
Rtester pad 0 100k

* BIAS CURRENT
* 10 uA from the bench's own 1.2 V supply, with pad and cable capacitance on the pin.
Vbench bench 0 1.2
Ibias bench ibias dc 10u
Cibias ibias 0 100p

* CHANNEL SOURCES
Rs0 src0 in0 1k
Rs1 src1 in1 1k
Rs2 src2 in2 1k
Rs3 src3 in3 1k
