Unknown outputs in the RTL testbench
====================================

The first run of the control testbench counted one unknown output on a correct design, at
160 ns, although the printed outputs were all 0 or 1. Icarus 13 returns 1 from ``$isunknown``
of a concatenation of known bits (``$isunknown({gate, park})`` inside an ``if``), while the same
call on a single variable is right. The testbench now tests the reduction XOR of the outputs
against x, which is x for any x or z bit, and the count is 0.
