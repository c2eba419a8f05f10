Floating node in the comparator's output latch
==============================================

The first output latch was a pair of NOR gates with two PMOS in series. When
ABOVE rose with the upper PMOS already off, the node between the two PMOS was
left floating and the gate edge pushed it to 1.32 V at a 1.2 V supply, and to
0.22 V above VDD at ss_cold.

The latch is now two NMOS pull-downs driven by O1 and O2 and a pair of
minimum inverters, six devices in place of eight with no series node.
