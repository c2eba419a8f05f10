Search landing above 1.0 Vpp at codes that no row named
=======================================================

The rows swing_trip_high and swing_trip_low ran the search at two coarse codes
only. At ff_hot with VTH 0.745 V, the trip's +3 sigma end, the search at coarse
61 landed on code 10 at 1.0053 Vpp, and with the nominal VTH of 0.732 V a
staircase at coarse 0 stopped on code 10 at 1.0026 Vpp (netlists of commit
194ecba, staircase bench through `signoff sim`).

Cause
-----

The trip inside the search was not the trip testbench's. The staircase bench
steps the DAC as the search does and records, at each judging edge, the settled
swing, PK minus REF and the comparator's own decision. Two effects set the
trip apart:

- The comparator trips at 2.2 to 2.7 mV of PK minus REF inside the search at
  ff_hot, in every one of the 64 staircases, where the trip testbench's sine
  makes it trip at about 0 mV. The bracket is 2.15 to 2.74 mV at ff_hot, 1.19
  to 3.11 mV at tt and -1.86 to 2.28 mV at ss_cold.
- The class-C tank carries a common-mode second harmonic, and its value at
  the differential peaks lowers the single-ended peaks that the followers
  detect. This grows with frequency, so the trip inside the search falls from
  0.849 Vpp at coarse 2 to 0.831 Vpp at coarse 56 (ff_hot, VTH 0.709 V).

Together they put the trip inside the search 18 to 50 mV of swing above the
testbench's over the corners. With VTH 0.732 V it sat at 0.853 to 0.872 Vpp at
ff_hot, so with the trip 3 sigma high the code below the landing fell short of
it wherever that code swung under about 0.87 Vpp, and the search stepped on to
about 1.0 Vpp.

The settling of the detector after a code step is a smaller part. PK is
0.8 mV (about 5 mV of swing) short of its settled value at the judging edge,
and it is the same at every code within the step size. A path that gave the
replica gate the followers' common mode changed nothing there (note "Replica
gate on the followers' common mode").

Fix
---

VTH moved from 0.732 to 0.709 V, which puts the trip inside the search at
0.819 to 0.853 Vpp over the corners. The landing record (make landing) then
lands every coarse code at ff_hot and the ends of every eighth at tt and
ss_cold inside 0.8 to 1.0 Vpp with the trip at either end of its 3 sigma
spread. The closest cases are ff_hot, coarse 20, at 0.986 Vpp with the trip
3 sigma high, and ss_cold, coarse 63, at 0.806 Vpp with it 3 sigma low. The
second misses the 10 mV that we aimed to keep from each end of the window.

The record predicts the landing at either end from PK minus REF, linear
between codes. The search itself at those two worst codes, run with VTH 0.722
and 0.696 V, landed on code 9 at 0.854 Vpp (ff_hot, coarse 20) and on code 13
at 0.891 Vpp (ss_cold, coarse 63). At both codes the predicted trip lies
within 1 mV of a code's swing, so a VTH step of 13 mV and 3 sigma of 13.7 mV
of swing fall on different sides of it. The rows swing_trip_high and
swing_trip_low run these two searches in CI.

The trip testbench's windows (rows trip and trip_mismatch) moved down with
VTH by 23 mV and kept their widths, since the testbench's trip no longer
stands for the trip inside the search.
