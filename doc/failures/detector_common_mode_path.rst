Replica gate on the followers' common mode
==========================================

The detector notes held that a code step lowers the tank's common mode by
1.5 mV and leaves the follower gates low for a few hundred nanoseconds, while
the replica's gate at VTH does not move. We tried a path that carries the
gates' common mode to the replica. Two 52 kohm rppd from GP and GN met at a
node CM, a 1.35 pF MIM coupled CM to the replica gate, and a 500 kohm rhigh
held that gate at VTH.

The runs were a copy of the step testbench that also saves PK, REF, the
follower gates and the new nodes, at ff_hot, coarse 23, code 8 to 9, on the
netlists of commit 194ecba with the core, tail DAC and fine array extracted.
Means were taken over time (trapezoidal), since the simulator's time points
crowd around the peaks and a plain average of the samples is biased by up to
3 mV there.

.. list-table:: PK minus REF after the code step (mV)
   :header-rows: 1

   * - Detector
     - Judging edge, 20 ns after the step
     - 60 ns after
     - 140 ns after
     - Settled swing, code 9 (Vpp)
   * - As drawn in the schematic
     - -6.70
     - -5.87
     - -5.94
     - 0.8037
   * - With the common-mode path
     - -7.77
     - -6.96
     - -6.93
     - 0.7988
   * - Follower sink 24 uA in place of 8 uA
     - -63.75
     - -63.15
     - -63.36
     - 0.8028

With time-weighted means the tank's common mode moves by 0.13 mV at this
step, not 1.5 mV, and PK minus REF drifts by less than 0.1 mV from 60 ns on
in every variant. The slow part that the path was meant to remove is not
there. The error at the judging edge is PK's own settling, 0.8 mV or about
5 mVpp of swing, which no common-mode path touches. A three times larger
sink shortens it only to 0.6 mV, because the comparator's input pair behind
its 4 kohm filter resistors loads PK with far more than the 24 fF hold
capacitor. The common-mode path also lowered the swing by 0.6%, from the two
52 kohm resistors across the gates. We dropped it.

The code dependence of the trip inside the search comes mostly from the
waveform. The class-C tank carries a second harmonic in common mode, and its
value at the differential peaks lowers the single-ended peaks that the
followers detect. At ff_hot and about 0.72 Vpp it is -15.3 mV at coarse 16
(2.65 GHz) and -5.0 mV at coarse 61 (2.26 GHz), from staircase runs at both
codes. The trip testbench drives a pure differential sine and sees none of
it. The landing record measures the trip inside the search at every coarse
code (note "Search landing above 1.0 Vpp at codes that no row named"), and
VTH is centred on it.
