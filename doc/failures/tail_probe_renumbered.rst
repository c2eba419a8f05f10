Tail margin read from devices that extraction renumbers
=======================================================

The tail bench took each bit device's margin from its own operating point
(``@n.xdut.xdac.xm0.nsg13_lv_nmos[vsat]`` for bit 0). The extracted tail_dac
has no such devices. Magic writes every finger as a device of its own, 486 in
all, named X0 to X485, so the bench asked for vectors that do not exist.

The bench now copies NB and the drain nodes X0 to X3, which keep their names
after extraction, onto four replicas of the bit devices in the deck itself
and reads each replica's Vdsat. The margin is the drain voltage less that
Vdsat. On the schematic at ss_cold (coarse 63, fine 63, code 15 from enable)
this gives 125.3 mV, the same as the device vectors gave, and 127.8 mV on the
extracted DAC.
