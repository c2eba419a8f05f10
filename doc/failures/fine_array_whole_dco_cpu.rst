Extracted fine array in the whole-DCO runs
==========================================

With the fine array's extracted netlist in signoff/dco.toml, the search at tt,
coarse 32 took about 13 CPU-minutes against 6.4 with the array's schematic,
and a clean-clone CI run was still going after 65 minutes on a machine about
2.5 times as fast as the one that lands the design. The extracted array holds
some 5,700 wiring capacitors, most under 0.1 fF, and floating rppd dummies
tied to ground through 1e15 ohm.

For one stop the whole-DCO benches took the array's schematic with the wiring
load that its extraction gives on each tank node (107 fF), and the array was
judged extracted only in its own configuration.

Fix: layout/lump.py reduces the merged extracted netlist. It drops the 289
shorted dummies, moves each capacitor to a stiff net (VSS, VDD, a fine-code
line) and each coupling under 0.1 fF to VSS at its ends, and sums the
capacitors to VSS of each net into one, so that 5,721 capacitors become 650
to VSS and 189 couplings between signal nets, with every device and 2,316 of
Magic's 2,470 fF kept. signoff/dco.toml names it as the array's extracted
netlist. The search at tt, coarse 32 (its three runs at -j 1, run beside three
other simulations on this machine) took 1,214 CPU-seconds against 1,158 with
the array's schematic. Fine step at ss_cold, signoff/fine_array.toml's bench
on both netlists: 360.2 kHz on the reduced one, 364.0 kHz on Magic's.
