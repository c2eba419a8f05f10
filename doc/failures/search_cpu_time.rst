Whole-DCO transients too slow
=============================

The first search run at tt took over 20 CPU-minutes. Three causes were found.
The tank imbalance was a trrandom source with a 10 ps step, which forced a time
point at every step and tripled the run time. The comparator's internal nodes
rang past the rails on every clock edge. And the solver settings (gear,
reltol 1e-4, 10 ps steps) took about 150 points a nanosecond.

The imbalance is now a seeded PWL noise that lasts 80 ns from enable
(bench/imbalance.py). The search stops 30 ns after done. The benches run
trapezoidal integration with reltol 3e-4 and a 20 ps largest step. On a 250 ns
run at tt this agreed with gear at 3 ps within 0.06% in swing and 0.09% in
frequency. Gear at 20 ps, or reltol 1e-3, damped the start-up visibly and moved
the frequency by 0.3 to 0.5%, so those were not taken.
