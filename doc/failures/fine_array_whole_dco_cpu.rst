Extracted fine array in the whole-DCO runs
==========================================

With the fine array's extracted netlist in signoff/dco.toml, the search at tt,
coarse 32 took about 13 CPU-minutes against 6.4 with the array's schematic,
and a clean-clone CI run was still going after 65 minutes on a machine about
2.5 times as fast as the one that lands the design. The extracted array holds
some 5,700 wiring capacitors, most under 0.1 fF, and floating rppd dummies
tied to ground through 1e15 ohm.

The whole-DCO benches now take the array's schematic with the wiring load
that its extraction gives on each tank node (107 fF, cw_fine_p and cw_fine_n
in spice/dco.spice). Fine step and fine range are judged on the extracted
array in its own configuration. A reduced extracted netlist, with the smallest
coupling capacitors lumped to ground and the dummies left out, is the next
step; signoff/pending holds the item.
