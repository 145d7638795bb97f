Metastable first flop in the RTL testbench
==========================================

The first version of the metastable case made the first flop of one input unknown just after a
rising edge and settled it to the held or the new value just ahead of the next edge. It passed
the two-flop design, but it also gave 0 failures on a copy that reads the decode straight from
the first flops, the hazard that the case exists for. In a zero-delay simulation the decode is
settled before the next edge, so an unknown that is gone by then never reaches a register.

The case now keeps the first flop unknown through the next edge, so whatever samples it there
takes the unknown. Only the second flop of the synchroniser, which has no logic ahead of it and
a whole clock to resolve in silicon, is then settled by the bench to the held or the new value.
The one-flop copy then counts 618062 failures in the 131072 metastable cases and 618066 over
the whole bench (457424 unknown outputs, 154531 truth-table and 6111 powered-down failures),
and the design counts 0 (``sh rtl/check.sh``).

The first run of the case also counted 90 truth-table failures on the design. Each came after a
request held for one clock whose last bit changed after the rising edge in that clock, followed
by the same request in the metastable case. The flop that went unknown was then the one taking
that late change, and settled to its held value it delays the change by one edge, but the bench
counted the settling time from the earlier change. The bench now counts it from the edge after
the metastable one whenever the flop's held value differs from the input.
