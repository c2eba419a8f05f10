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
netlist, and the 107 fF a side leave spice/dco.spice. The search at tt, coarse
32 (its three runs at -j 1, run beside three other simulations on this
machine) took 1,214 CPU-seconds against 1,158 with the array's schematic, and
gave 2.3918 GHz and 0.913 Vpp against 2.3922 GHz and 0.910 Vpp. Fine step at
ss_cold, signoff/fine_array.toml's bench on both netlists of the array, with
the rest of the DCO alike: 360.2 kHz on the reduced one, 364.0 kHz on Magic's.

The 107 fF in spice/dco.spice had also loaded the tank in the fine array's
own configuration, where the extracted array already brings its wiring, so
its fine step counted it twice: 376.5 kHz without it in the clean-clone run of
the commit that added layout/lump.py, 364.0 kHz before. That run also showed
that the core's and tail DAC's configurations, which took the fine array's
schematic, had lost the array's wiring with the 107 fF (start-up at coarse 39
148.7 ns on the extracted core, against 153.3 ns). The benches now include the
lumped extracted array in place of its schematic (bench/cells.spice), so every
configuration that does not list the array gets its wiring from its layout:
start-up 152.5 ns, tail margin 146.7 mV (signoff run of signoff/core.toml and
signoff/tail_dac.toml).
