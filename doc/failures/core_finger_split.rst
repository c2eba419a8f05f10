Core start-up lost to the finger-by-finger netlist
==================================================

The startup bench on the extracted core at ss_cold, coarse 39, never reached
0.4 Vpp and settled at 0.380 Vpp, against 180 ns and 0.413 Vpp on the
schematic. Magic writes each of the 24 fingers of a pair device as its own
sg13_lv_nmos with ng=1, and the kit's model spreads the outer fringe
capacitance of a device over its ng fingers. Twenty-four single-finger devices
therefore carry about 45 fF more gate capacitance than one ng=24 device of the
same fingers (118 fF against 73 fF, post-layout, tt, 0.5 V on the gate, AC at
2.4 GHz). About half of it sits between gate and drain, 55 fF against
32 fF in the same run.

Runs of the startup bench at ss_cold, coarse 39, on edited copies of the
extracted netlist:

============================================  =========  =========
Netlist                                        t_start    settled
============================================  =========  =========
schematic                                      180.1 ns   0.413 Vpp
extracted as written                           none       0.380 Vpp
extracted, no gate wiring to VSS               none       0.392 Vpp
extracted, no wiring capacitance at all        188.3 ns   0.405 Vpp
extracted, each device as one ng=24 instance   172.5 ns   0.420 Vpp
as written, coupling MIMs 40 um                none       0.395 Vpp
as written, coupling MIMs 42 um                236.6 ns   0.400 Vpp
============================================  =========  =========

The wiring that the layout adds is not what fails the row: with the fingers
written as one ng=24 instance each, every extracted capacitance kept, the
start-up is faster than on the schematic at every corner. Larger coupling
MIMs do not recover the Miller part, so the layout and the schematic are
unchanged. The core's configuration now simulates the merged netlist, in which
the fingers of each device are joined again with their widths, finger counts
and junction areas summed. The sign-off run then gives 125.9 ns at tt,
175.9 ns at ss_cold and 105.3 ns at ff_hot.
