Fine array ports not connected
==============================

The first fine_array schematic had one bus port F[62:0]. xschem wrote that port
on a continuation line of the subcircuit header as a comma list with brackets,
which the bus flattening leaves unchanged, while the unit instances got plain
names (F62 to F0). The ports and the unit gates were then different nets, every
unit stayed off, and fine_dnl stopped on a mean step of 0 F.

The schematic now has 63 separate ports F62 to F0, and the units take them
through a comma list, so the header holds plain names only.
