Start-up after re-enable from a single kick
===========================================

The first re-enable run (bench/reenable.sp, EN low for 100 ns after a
finished search, then high) gave at ss_cold, coarse 32, a first start-up of
129 ns and a second of 209 ns, over the 200 ns limit. Both searches ended on
0.896 Vpp, at 555 and 525 ns from their enable.

The first start grows from the seeded 1 mV imbalance, which lasts 80 ns from
enable, until the pair is biased. The second had only a 3 fC kick at the
second enable. The tank rings that down within a few nanoseconds, long before
NB is released, so the second start grew from the simulator's own rounding.

The second enable now gets the same seeded imbalance (bench/imbalance.py
writes it with the second enable's time as its delay), as the start-up rows
define. The case is kept as rows of the recorded-run configuration
(reenable_startup, reenable_search and reenable_swing at ss_cold and ff_hot),
and the record "Re-enable after a finished search" holds the run. With the
seeded imbalance at both enables, ss_cold gave 129 and 125 ns to 0.4 Vpp and
ff_hot 97 and 95 ns, and both searches ended on the same swing (0.895 Vpp at
ss_cold, 0.982 Vpp at ff_hot).
