Search landing above 1.0 Vpp
============================

Search runs at ff_hot with VTH at 0.745 V landed on code 9 at 0.87 to 0.91 Vpp
for coarse 16 to 20, but coarse 22 landed on code 10 at 0.987 Vpp, because its
code 9 sat just under the 0.844 Vpp trip. At the landing codes one DAC step
raises the swing by 1.15 to 1.17 times at ff_hot, so a trip above about
0.855 Vpp can land above 1.0 Vpp. The trip itself had a sigma of 7.5 mV over
30 samples (measured afterwards to 1 mV), and the staircase testbench resolved
it only to 12 to 25 mV between levels.

A staircase run of the swing against the DAC code showed why a smaller step is
not at hand. The swing follows Vpp = a (code - n0), with n0 of 2.2 to 3.1 codes
at every corner and a from 0.083 Vpp a code (ss_cold, coarse 15) to 0.149
(ff_hot, coarse 56). The step ratio at the landing code is set by n0, and the
spread of a between corners fixes the landing codes, since start code 8 must
start at ss_cold and stay below the window at ff_hot.

The trip was therefore made tighter and lower:

- The detector followers went from 8u/1u to 32u/1u and the replica from 24u to
  96u, which lowered the detector offset from 1.15 to 0.63 mV sigma at PK.
  The comparator's preamplifier pair went from 32u to 64u (0.58 to 0.42 mV).
- The wider followers cut the coupling to 0.94 with 28 um capacitors and made
  the trip rise at ff_hot, where the MIM is low. The coupling capacitors are
  now 40 um squares (2.4 pF, coupling 0.97).
- VTH is 0.732 V, which puts the trip at 0.824 to 0.828 Vpp over the corners.
- The trip testbench now finds the threshold by successive approximation to
  1 mV, on the real bias block and buffers.

The trip has a sigma of 4.6 mV over 30 samples at tt (trip testbench).

When the whole-DCO benches took the fine array's lumped extracted netlist in
place of its schematic with a wiring estimate, the search at ff_hot, coarse 16,
moved from code 10 (0.993 Vpp) to code 9 (0.865 Vpp) at the nominal VTH, and
with VTH at 0.745 V it still steps on to code 10, at 0.997 Vpp (signoff sim
signoff/dco.toml search --corner ff_hot --at coarse=16). That is the highest
landing found with the trip at its high end, 3 mV under the limit, so the row
swing_trip_high now runs at coarse 16 in place of coarse 31 (0.966 Vpp there).
